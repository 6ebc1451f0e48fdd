# Sizing of the TIA

`odelta size specs/tia.toml` sizes the capacitive-feedback TIA from the device tables and the noise equations, writes `build/tia/design.json` and prints the rows of the specification at the eight corners of the limits file, with every miss. `odelta netlist` then writes `cells/ota.spice` and `cells/tia.spice` from the design. The sizer always writes its best design. It exits non-zero only when the specification, the limits file, a table or the kit is missing or unreadable.

## Topology

`ota` is a folded cascode with gain-boosted NMOS cascodes. A `pfet_01v8_lvt` pair with its body on its own source, below a pfet tail, folds into `nfet_01v8_lvt` sinks. NMOS cascodes lead to the outputs, and PMOS cascodes and loads sit above them. The sinks' gates are the common-mode control node `cmfb`. `ibias` is sunk by an nfet diode whose V_GS is the sinks' design V_GS, which is also the CMFB capacitors' reference. It is mirrored into a pfet diode that biases the tail and the loads. A narrow, long diode sets the PMOS cascodes' gate.

Each NMOS cascode's gate is driven by a booster that holds its folding node at `vref`. The booster is a pfet pair (one gate on the folding node, one on `vref`) with its tail from `vbp`, nfet diodes under both halves, an nfet mirror that sinks from the output and an nfet-to-pfet mirror that sources into it, and 30 fF of `cap_mim_m3_1` from the output to `vss`. A pfet pair takes the folding node's 0.14 V to 0.2 V as its input, and the double mirror lets the output reach the cascode's gate, about 0.7 V. `vref` is the source of an nfet follower (`replica`) whose gate `vbn2` is a narrow, long diode at the follower's V_GS plus the V_DS wanted across the sinks.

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

A search over the input pair (L = 1 or 2 um, gm/ID = 15 or 20), the sinks and the loads (L = 4 or 8 um, gm/ID = 10 or 14) keeps the candidate whose least margin is largest. Margins are counted in units of the sizer's own margin on each row, over four corners (tt_low, ss_cold, ff_hot, fs_hot), and the least saturation margin counts too. The PMOS cascodes use L = 4 um at gm/ID = 15. The boosted NMOS cascodes use L = 1 um at gm/ID = 20, since the booster gives them their gain and a short gate loads it less. The sinks and loads keep 0.16 V at the design point (`stack_vds`). Sizing runs with 0.16, 0.18, 0.2 and 0.22 V on the unboosted tree (2026-12-24) gave worst-case loop gains of 56.9, 53.9, 52.3 and 48.2 dB and scores of -8.44, -8.47, -8.83 and -10.91, so 0.16 V was kept. The boosters' sizes are inputs (`[boost]` of `specs/tia.toml`), chosen by the loop probe runs below, not by the search.

Per corner the sizer computes:

- A_0 from gm/gds at the V_DS that the stack leaves at each end of the ±0.2 V swing and at the centre. The least of the three is used. The NMOS side's resistance counts the booster's gain, gm of its input over the output conductance of its two output devices.
- The loop gain with the feedback factor C_F/(C_F + C_IN + C_P). C_P is the bank's measured 27.1 fF, the input switch and its dummy, and 10 fF of wiring.
- The phase margin from the loop's unity crossing into 1 pF plus the CMFB capacitors, against the folding node's pole.
- The lag tau = (C_L + C_F)(C_IN + C_P + C_F)/(g_m C_F).
- The trim code, searched at 27 C for the corner's process, supply and cap setting.
- The gain 2(T - tau)/C_F.
- The noise from the capacitive form of the noise equations, with the closed-loop bandwidth into the load.
- The supply current, with each booster's tail and its two mirror branches and the replica's current.
- The nonlinearity from the variation of A_0 over the swing.
- The saturation margin V_DS - (4 U_T + overdrive) of every device.
- Reset settling at ss_cold and sf_cold, and the input switch's leakage at ff_hot.

The sizer prints the boosters' gain (30.5 dB to 31.8 dB over the corners in the run below).

## The sized design

From `odelta size specs/tia.toml`, run of 2026-12-25 on this tree (tables of the characterisation run of 2026-12-25, in sign-off's mode):

| Group | Device | W (um) | L (um) | Fingers | I_D (uA) | gm/ID at tt, 27 C |
|---|---|---|---|---|---|---|
| input | `pfet_01v8_lvt` | 4.92 | 1 | 3 | 0.675 | 15 |
| tail | `pfet_01v8_lvt` | 57.4 | 8 | 28 | 1.35 | 14 |
| sink | `nfet_01v8_lvt` | 4.74 | 8 | 3 | 0.975 | 14 |
| cascode_n | `nfet_01v8_lvt` | 0.63 | 1 | 1 | 0.3 | 20 |
| cascode_p | `pfet_01v8_lvt` | 8.5 | 4 | 5 | 0.3 | 15 |
| load | `pfet_01v8_lvt` | 14.14 | 8 | 7 | 0.3 | 14 |
| bias_n, mirror_n | `nfet_01v8_lvt` | 0.57 | 12.71 | 1 | 0.08 | 13.9 |
| bias_p | `pfet_01v8_lvt` | 3.6 | 8 | 2 | 0.08 | 14.2 |
| bias_cn | `nfet_01v8_lvt` | 0.42 | 19.99 | 1 | 0.061 | 11.7 |
| mirror_p | `pfet_01v8_lvt` | 2.74 | 8 | 2 | 0.061 | 14.2 |
| bias_cp | `pfet_01v8_lvt` | 0.42 | 19.99 | 1 | 0.024 | 8.1 |
| mirror_n2 | `nfet_01v8_lvt` | 0.42 | 19.99 | 1 | 0.024 | 13.8 |
| replica | `nfet_01v8_lvt` | 2 | 4 | 1 | 0.036 | |
| replica_sink | `nfet_01v8_lvt` | 0.42 | 20 | 1 | 0.036 | |
| boost_tail, each booster | `pfet_01v8_lvt` | 1.26 | 8 | 1 | 0.027 | |
| boost_ref, boost_in | `pfet_01v8_lvt` | 0.42 | 8 | 1 | 0.013 | |
| boost nfet diodes and mirrors (4 a side) | `nfet_01v8_lvt` | 4 | 2 | 2 | 0.013 | |
| boost pfet mirror (2 a side) | `pfet_01v8_lvt` | 0.42 | 4 | 1 | 0.013 | |
| boost compensation | `cap_mim_m3_1` | 3.72 | 3.72 | | | |
| output reset | `nfet_01v8_lvt` | 10 | 0.15 | 4 | | |
| input reset | `nfet_01v8_lvt` | 2 | 0.25 | 1 | | |
| CMFB switches | `nfet_01v8_lvt` | 1 | 0.15 | 1 | | |

The input reset switch is 2/0.25 um. An earlier sizing run of the same day with a 5/0.15 um switch predicted 369 pA of leakage at ff_hot, more than the 50 pA that is 0.1 % of full scale.

Predicted rows:

| Row | Limit | tt | tt_low | ss_cold | ff_hot | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 137 to 139 | 138.00 | 138.03 | 137.88 | 137.90 | 137.90 | 137.93 | 137.88 | 137.94 |
| noise (fA/rtHz) | at most 50 | 56.41 | 56.35 | 49.92 | 66.78 | 66.27 | 49.99 | 49.84 | 66.81 |
| current (uA) | at most 2.5 | 2.44 | 2.31 | 2.24 | 2.37 | 2.32 | 2.47 | 2.23 | 2.41 |
| loop gain (dB) | at least 70 | 85.32 | 72.13 | 76.71 | 62.75 | 66.03 | 85.13 | 76.92 | 60.33 |
| phase margin (deg) | at least 60 | 86.84 | 86.72 | 86.39 | 86.84 | 86.69 | 86.67 | 86.47 | 86.84 |
| nonlinearity (%) | at most 0.5 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| trim code | | 13 | 12 | 0 | 31 | 31 | 0 | 0 | 30 |

The current at tt, 1.8 V and 125 C is 2.45 uA.

The longest diodes are 19.99 um (the replica sink keeps 20 um), not the 20.2 um at the top of the last model bin. Sign-off runs ngspice in HSPICE mode (`ngbehavior=hsa`), which finds no bin for an L on that edge, and the first run of the gain bench stopped there (2026-12-25). The sizer keeps its longest diodes 1 % inside the tables' longest length, and `tests/test_netlist.py` checks that every L lies below the top edge. The tables now end one grid step below the edge (20.195 um), so the longest diodes moved from 20 um to 19.99 um, in the same bin; the rows moved by 0.01 at most. The least saturation margin is -113 mV, at fs_hot, where the boosters' input pair has the least V_DS by the sizer's measure (4 U_T plus the overdrive); the loop bench reads 15 mV for the same devices by ngspice's own V_DSAT. The sinks miss the sizer's margin by up to 88 mV at every hot corner, and the pfet cascodes miss it at the top of the swing there. Reset leaves at most 5e-5 % of the swing after 10 ns (tau below 0.7 ns). The input switch leaks 26 pA at ff_hot.

Misses: noise at five corners (worst 66.81 fA/rtHz at fs_hot), the loop gain at ff_hot, ss_hot and fs_hot by the sizer's own model (worst 60.33 dB at fs_hot), and saturation at every corner, worst at the hot ones. The loop gain is held at the ends of the swing here, where the sinks and the PMOS cascodes leave saturation at 125 C; the loop bench measures it from the states at the end of a period with no input and at both full scales, and reads 63.9 dB (fs_hot) to 85.0 dB as the least of the three (sign-off run of 2026-12-25; see the note on the benches). The hot corners also run the trim to its top code. The causes, in the order to mend them:

- The `nfet_01v8_lvt` sinks carry most of the noise. Their gamma near 1.75 (see the device tables' note) and their gm of about 14 uS against the pair's 10 uS set it.
- 1.2 V leaves 0.4 V for two stacked devices at each end of the swing, so every stacked device runs with little margin. The PMOS cascodes' bias is a narrow, long diode that does not follow them over temperature.
- The current has 22 nA left at ff_cold on the schematic (2.478 uA by the current bench in the sign-off run of 2026-12-25, with the references' current counted), so a larger pair for noise needs current taken elsewhere.

## Loop gain: what was tried

The loop probe (`benches/loop.py`) on the unboosted design read 59.9 dB (fs_hot) to 69.0 dB (tt), short at every corner. Each try below was run with the probe at all eight corners on 2026-12-25, on netlists written by the sizer or edited by a script for the try; none of those netlists is kept.

| Try | Loop gain (dB) | Phase margin (deg) | Kept |
|---|---|---|---|
| unboosted design | 59.9 to 69.0 | 85.7 to 86.7 | |
| `vcmi` 0.42 V instead of 0.35 V | 64.0 to 69.1 | 85.7 to 86.4 | no: fs_hot stays 6 dB short, and sf_cold loses 11 mV of saturation margin |
| NMOS cascodes at L = 8 um, bias resized by the sizer | 59.1 to 69.2 | 78.6 to 80.9 | no: their gm/gds at 0.37 V rises only from 131 to 137 |
| boosters, pair W/L = 2/1 um, mirrors 0.42/4 um | 76.8 to 81.4 at five corners | 75.9 to 79.5 | no: the booster pair leaves saturation at the hot corners (fs_hot reads 55.3 dB), and tt_low found no transient operating point |
| boosters, pair 0.42/4 um, mirrors 2/4 um | 76.6 to 81.4 | 48.8 to 61.2 | no: too slow |
| the same with NMOS cascodes of 0.42/1 um, pair 0.42/2 um and booster tail 1.26 um | 73.3 to 81.2 | -83.8 to 89.4 | no: the pair leaves saturation at ff_hot and fs_hot |
| pair 0.42/4 um, mirrors 4/2 um | 74.7 to 81.0 | -12.9 to 89.2 | no: the booster rings near 2.3 MHz at fs_hot, where the loop crosses unity again |
| the same with 30 fF at each booster output | 75.2 to 81.0 | 77.5 to 84.7 | no: 1.4 mV of saturation margin at fs_hot |
| booster pair 0.42/8 um | 74.6 to 80.9 | 77.8 to 85.2 | sized by the sizer as below |
| sized design, mirrors 4/2 um | 75.5 to 86.0 | 76.5 to 84.5 | yes |
| sized design, mirrors 8/2 um | 75.8 to 86.0 | 78.3 to 86.6 | no: the two +I periods of the gain bench then differ by up to 1.0 mV at fs_hot, against 86 uV |

The last two rows are whole sign-off runs of 2026-12-25. The booster costs 27 nA of tail and as much again in its mirrors on each side, and the replica 36 nA. To pay for it, the `vbn2` diode now carries 61 nA instead of 143 nA, since it only drives the replica's gate.

## Check against ngspice

`tests/test_sizing.py` runs `ota` open-loop at tt, 1.8 V and 27 C with 1 pF per output. The bench adds a common-mode servo on `cmfb`, not part of the block, so that the open loop has a DC point. On the boosted design it reads 87.5 dB of A_0 against the sizer's 87.3 dB at the centre of the swing (run of 2026-12-25); the unboosted design read 70.0 dB against 68.5 dB. It reads 1.48 MHz of unity-gain frequency against 1.63 MHz and 13.9 fF of input capacitance against 14.0 fF. The tail, load and sink currents agree within 3 % (tolerances 20 % and 10 %; runs of 2026-12-24 and 2026-12-25).

The transient benches of the whole TIA, and how their gain, codes, nonlinearity and current compare with these predictions, are in the note on the benches.
