# Sizing of the TIA

`odelta size specs/tia.toml` sizes the capacitive-feedback TIA from the device tables and the noise equations, writes `build/tia/design.json` and prints the rows of the specification at the eight corners of the limits file, with every miss. `odelta netlist` then writes `cells/ota.spice` and `cells/tia.spice` from the design. The sizer always writes its best design. It exits non-zero only when the specification, the limits file, a table or the kit is missing or unreadable.

## Topology

`ota` is a folded cascode. A `pfet_01v8_lvt` pair with its body on its own source, below a pfet tail, folds into `nfet_01v8_lvt` sinks. NMOS cascodes lead to the outputs, and PMOS cascodes and loads sit above them. The sinks' gates are the common-mode control node `cmfb`. `ibias` is sunk by an nfet diode whose V_GS is the sinks' design V_GS, which is also the CMFB capacitors' reference. It is mirrored into a pfet diode that biases the tail and the loads. Two narrow, long diodes set the cascode gates, each fed from a mirror.

`tia` holds `ota`, `cf_bank` with both sides on one code, five trim inverters that make `trim_b*` from `trim[4:0]`, and the reset switches. Each input node is tied to `vcmi` and each output to `vcmo`, every switch a single `nfet_01v8_lvt` on `rst` with a half-width dummy on `rst_b`. The SC-CMFB has per side a C_C of about 100 fF from the output to `cmfb` and a C_S of about 25 fF. C_S is charged between `vcmo` and the bias reference in `phi1`, and placed between the output and `cmfb` in `phi2`. No ideal element and no `m=` is used. Every finger is at least 0.42 um wide.

| Port | Function |
|---|---|
| vdd, vss | supply and ground |
| inp, inn | inputs, virtual ground at `vcmi`; current into `inp` makes `outp - outn` positive |
| outp, outn | outputs |
| vcmi, vcmo | input and output reset levels |
| ibias | bias current, sunk |
| rst, rst_b | reset and its complement for the dummies |
| phi1, phi2 | CMFB phases |
| trim[4] to trim[0] | C_F trim code |

## How each group is chosen

The currents start from the plan's split, with the tail trimmed from 1.4 to 1.35 uA, because an earlier sizing run of 2026-12-24 with 1.4 uA predicted 2.53 uA at ff_cold: 1.35 uA in the tail, 0.3 uA in each load branch, and 80 nA into `ibias`. Each group's width comes from its gm/ID and current at tt and 27 C. Fingers stay near the tables' 2 um reference width: the open-loop bench of the tests, run on an earlier sizing of 2026-12-24 with fingers of 4.5 um, read a tail current 19 % below the table, because a wider finger falls in another model bin. At every corner the design is evaluated at fixed widths. Each mirror's current, each node voltage and each device's operating point are read from the tables at its own V_DS and V_SB.

A search over the input pair (L = 1 or 2 um, gm/ID = 15 or 20), the sinks and the loads (L = 4 or 8 um, gm/ID = 10 or 14) keeps the candidate whose least margin is largest. Margins are counted in units of the sizer's own margin on each row, over four corners (tt_low, ss_cold, ff_hot, fs_hot), and the least saturation margin counts too. The cascodes use L = 4 um, the nfet at gm/ID = 20 and the pfet at 15. The sinks and loads keep 0.16 V at the design point (`stack_vds`). Sizing runs with 0.16, 0.18, 0.2 and 0.22 V on this tree (2026-12-24) gave worst-case loop gains of 56.9, 53.9, 52.3 and 48.2 dB and scores of -8.44, -8.47, -8.83 and -10.91, so 0.16 V was kept.

Per corner the sizer computes:

- A_0 from gm/gds at the V_DS that the stack leaves at each end of the ±0.2 V swing and at the centre. The least of the three is used.
- The loop gain with the feedback factor C_F/(C_F + C_IN + C_P). C_P is the bank's measured 27.1 fF, the input switch and its dummy, and 10 fF of wiring.
- The phase margin from the loop's unity crossing into 1 pF plus the CMFB capacitors, against the folding node's pole.
- The lag tau = (C_L + C_F)(C_IN + C_P + C_F)/(g_m C_F).
- The trim code, searched at 27 C for the corner's process, supply and cap setting.
- The gain 2(T - tau)/C_F.
- The noise from the capacitive form of the noise equations, with the closed-loop bandwidth into the load.
- The supply current.
- The nonlinearity from the variation of A_0 over the swing.
- The saturation margin V_DS - (4 U_T + overdrive) of every device.
- Reset settling at ss_cold and sf_cold, and the input switch's leakage at ff_hot.

Gain boosting was not used. The loop gain is short by up to 13.1 dB, and boosting amplifiers are not built yet. The output says so.

## The sized design

From `odelta size specs/tia.toml`, run of 2026-12-25 on this tree (tables of the characterisation run of 2026-12-24):

| Group | Device | W (um) | L (um) | Fingers | I_D (uA) | gm/ID at tt, 27 C |
|---|---|---|---|---|---|---|
| input | `pfet_01v8_lvt` | 4.92 | 1 | 3 | 0.675 | 15 |
| tail | `pfet_01v8_lvt` | 57.4 | 8 | 28 | 1.35 | 14 |
| sink | `nfet_01v8_lvt` | 4.74 | 8 | 3 | 0.975 | 14 |
| cascode_n | `nfet_01v8_lvt` | 2.5 | 4 | 2 | 0.3 | 20 |
| cascode_p | `pfet_01v8_lvt` | 8.5 | 4 | 5 | 0.3 | 15 |
| load | `pfet_01v8_lvt` | 14.14 | 8 | 7 | 0.3 | 14 |
| bias_n, mirror_n | `nfet_01v8_lvt` | 0.57 | 12.71 | 1 | 0.08 | 13.9 |
| bias_p | `pfet_01v8_lvt` | 3.6 | 8 | 2 | 0.08 | 14.2 |
| bias_cn | `nfet_01v8_lvt` | 0.42 | 20 | 1 | 0.143 | 7.9 |
| mirror_p | `pfet_01v8_lvt` | 6.48 | 8 | 4 | 0.143 | 14.2 |
| bias_cp | `pfet_01v8_lvt` | 0.42 | 20 | 1 | 0.024 | 8.1 |
| mirror_n2 | `nfet_01v8_lvt` | 0.42 | 20 | 1 | 0.024 | 13.8 |
| output reset | `nfet_01v8_lvt` | 10 | 0.15 | 4 | | |
| input reset | `nfet_01v8_lvt` | 2 | 0.25 | 1 | | |
| CMFB switches | `nfet_01v8_lvt` | 1 | 0.15 | 1 | | |

The input reset switch is 2/0.25 um. An earlier sizing run of the same day with a 5/0.15 um switch predicted 369 pA of leakage at ff_hot, more than the 50 pA that is 0.1 % of full scale.

Predicted rows:

| Row | Limit | tt | tt_low | ss_cold | ff_hot | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 137 to 139 | 138.00 | 138.03 | 137.88 | 137.90 | 137.90 | 137.93 | 137.88 | 137.94 |
| noise (fA/rtHz) | at most 50 | 56.36 | 56.35 | 49.89 | 66.84 | 66.33 | 49.91 | 49.80 | 66.88 |
| current (uA) | at most 2.5 | 2.38 | 2.24 | 2.17 | 2.31 | 2.25 | 2.40 | 2.17 | 2.34 |
| loop gain (dB) | at least 70 | 65.30 | 64.16 | 64.64 | 59.01 | 61.58 | 65.13 | 64.79 | 56.95 |
| phase margin (deg) | at least 60 | 85.25 | 85.25 | 84.60 | 85.61 | 85.40 | 84.81 | 84.64 | 85.68 |
| nonlinearity (%) | at most 0.5 | 0.00 | 0.00 | 0.00 | 0.01 | 0.01 | 0.00 | 0.00 | 0.01 |
| trim code | | 13 | 12 | 0 | 31 | 31 | 0 | 0 | 30 |

The current at tt, 1.8 V and 125 C is 2.38 uA.

The longest diodes are 20 um, not the 20.2 um at the top of the last model bin. Sign-off runs ngspice in HSPICE mode (`ngbehavior=hsa`), which finds no bin for an L on that edge, and the first run of the gain bench stopped there (2026-12-25). The sizer now keeps every L 1 % inside the top edge, and `tests/test_netlist.py` checks it. The change moved the rows by 0.01 at most. The least saturation margin is -89 mV, at fs_hot. The sinks miss it by up to 85 mV at every hot corner, and the pfet cascodes miss it at the top of the swing there. Reset leaves at most 5e-5 % of the swing after 10 ns (tau below 0.7 ns). The input switch leaks 26 pA at ff_hot.

Misses: noise at five corners (worst 66.88 fA/rtHz at fs_hot), loop gain at all eight (worst 56.95 dB at fs_hot), and saturation at every corner, worst at the hot ones. The hot corners also run the trim to its top code. The causes, in the order to mend them:

- The cascode-bias diodes are narrow, long devices in moderate inversion. They do not follow the weak-inversion cascodes over temperature, so at 125 C the folding node rises and the cascodes leave saturation at the swing ends. A bias that replicates the cascode at its own density, or gain boosting, is the next step.
- The `nfet_01v8_lvt` sinks carry most of the noise. Their gamma near 1.75 (see the device tables' note) and their gm of about 14 uS against the pair's 10 uS set it.
- 1.2 V leaves 0.4 V for two stacked devices at each end of the swing, so every stacked device runs with little margin.

## Check against ngspice

`tests/test_sizing.py` runs `ota` open-loop at tt, 1.8 V and 27 C with 1 pF per output. The bench adds a common-mode servo on `cmfb`, not part of the block, so that the open loop has a DC point. On this design it reads 70.0 dB of A_0 against the sizer's 68.5 dB at the centre of the swing, which is 19.6 % in linear terms, close to the test's 20 % bound. It reads 1.49 MHz of unity-gain frequency against 1.63 MHz and 14.1 fF of input capacitance against 14.0 fF. The tail, load and sink currents agree within 3 % (tolerances 20 % and 10 %; run of 2026-12-24, and the same figures again on the 20 um diodes on 2026-12-25).

The transient benches of the whole TIA, and how their gain, codes, nonlinearity and current compare with these predictions, are in the note on the benches.
