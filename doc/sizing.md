# Sizing of the TIA

`odelta size specs/tia.toml` sizes the capacitive-feedback TIA from the device tables and the noise equations, writes `build/tia/design.json` and prints the rows of the specification at the eight corners of the limits file, with every miss. `odelta netlist` then writes `cells/ota.spice` and `cells/tia.spice` from the design. The sizer always writes its best design. It exits non-zero only when the specification, the limits file, a table or the kit is missing or unreadable.

## Topology

`ota` is a folded cascode with gain-boosted NMOS cascodes and degenerated sinks. A `pfet_01v8_lvt` pair with its body on its own source, below a pfet tail, folds into `nfet_01v8_lvt` sinks. Each side's three sink fingers share one `res_xhigh_po_0p35` resistor to `vss` (43.6 kOhm, 5.94 um), which drops 42.5 mV at their design current and halves their white noise power. NMOS cascodes lead to the outputs, and PMOS cascodes and loads sit above them. The sinks' gates are the common-mode control node `cmfb`. `ibias` is sunk by an nfet diode whose V_GS is the sinks' design V_GS, which is also the CMFB capacitors' reference. It is mirrored into a pfet diode that biases the tail and the loads. A narrow, long diode sets the PMOS cascodes' gate. Every nfet on `ibias` (the diode, its two mirrors and the replica's sink) sits over its own resistor, of 24.5 mV at its design current, so that the diode still stands for the sinks; the bias side takes less than the sinks because the linearity deck's CMFB drift at ss_cold follows that drop (Amplifier study).

Each NMOS cascode's gate is driven by a booster that holds its folding node at `vref`. The booster is a pfet pair (one gate on the folding node, one on `vref`) with its tail from `vbp`, nfet diodes under both halves, an nfet mirror that sinks from the output and an nfet-to-pfet mirror that sources into it, and 3 pF of `cap_mim_m3_1` from the output to `vss`, as two units of 1.5 pF. The capacitor slows the booster to about 10 kHz of unity gain, so that its white noise stays out of the loop's band while it still holds the loop gain at low frequencies (Amplifier study, below). A pfet pair takes the folding node's 0.14 V to 0.2 V as its input, and the double mirror lets the output reach the cascode's gate, about 0.7 V. `vref` is the source of an nfet follower (`replica`) whose gate `vbn2` is a narrow, long diode at the follower's V_GS plus the V_DS wanted across the sinks.

`tia` holds `ota`, `cf_bank` with both sides on one code, five trim inverters that make `trim_b*` from `trim[4:0]`, and the reset switches. Each input node is tied to `vcmi` and each output to `vcmo`, every switch a single `nfet_01v8_lvt` on `rst` with a half-width dummy on `rst_b`. One more switch on `rst` shorts the two boosters' outputs, which `ota` brings out as `ga` and `gb`, so that the slow boosters carry no difference from one period to the next. The SC-CMFB has per side a C_C of about 100 fF from the output to `cmfb` and a C_S of about 25 fF. C_S is charged between `vcmo` and the bias reference in `phi1`, and placed between the output and `cmfb` in `phi2`. No ideal element and no `m=` is used. Every finger is at least 0.42 um wide, and every resistor is a string of `res_xhigh_po_0p35` units of at most 60 um with their bodies on `vss`.

| Port | Function |
|---|---|
| vdd, vss | supply and ground |
| inp, inn | inputs, virtual ground at `vcmi`; current into `inp` makes `outp - outn` positive |
| outp, outn | outputs |
| vcmi, vcmo | input and output reset levels |
| ibias | bias current, sunk |
| rst, rst_b | reset and its complement for the dummies, 0 to 1.8 V at every supply |
| phi1, phi2 | CMFB phases, 0 to 1.8 V at every supply |
| trim[4] to trim[0] | C_F trim code, 0 to 1.8 V at every supply |

The TIA has no logic supply pin and makes `trim_b*` from `vdd`, but its clocks and trim code must come from 1.8 V logic: driven from a 1.2 V `vdd`, the output reset switches (`nfet_01v8_lvt`, passing 0.6 V with 1.2 V on the gate) do not return the outputs to `vcmo` within the 10 ns reset, and the TIA fails.

The amplifier is a description, not code. `specs/tia.toml` names it (`topology = "degenerated_folded_cascode"`), and `odelta/topologies/degenerated_folded_cascode.toml` holds it: every group's device, the nets of each side's device, how the group is sized at tt and 27 C, its current at a corner, how its noise reaches the output, the rule that solves each node, and the resistors with the drops that `[degeneration]` of `specs/tia.toml` gives them. The sizer and the netlister read only the description, so another amplifier is another file. `odelta/topologies/boosted_folded_cascode.toml` is the design adopted before, without the resistors, and `tests/cases/boosted_folded_cascode.toml` sizes it; `odelta/topologies/folded_cascode.toml` is the unboosted folded cascode of the amplifier study (`plain`), sized by `tests/cases/folded_cascode.toml` with the same currents and search point; `tests/cases/degenerated_folded_cascode.toml` sizes the adopted description with the study's first kit drops (50 and 35 mV). A description holds:

| Part | Contents |
|---|---|
| `ports` | the amplifier's ports, which `tia` wires to its nets of the same names |
| `[held]` | nodes the bench holds: the inputs at `vcmi`, the outputs at `vcmo` |
| `[group.NAME]` | device, nets (drain, gate, source, body) of each side, size rule, current at a corner, noise role, saturation check |
| `[node.NAME]` | a diode's node at its V_GS, a follower's source one V_GS from its gate, a gate that a loop drives one V_GS above its source, a resistor's top at I R above its bottom, or a node held at another |
| `[resistor.NAME]` | nets of each side, its value at sizing (for example a drop over its group's design current) and the group whose current it carries; drawn as `res_xhigh_po_0p35` units in series, and the device above it degenerated in the sizer's gds and noise |
| `[output]`, `[booster]`, `[capacitor.NAME]` | the output node and the fold node; the booster's input group, output node and compensation; capacitors in units |

Size rules are `gm_id` (width from L, gm/ID, current and V_DS), `diode` (a diode at a given V_GS), `narrow_diode` (the longest 0.42 um diode at a V_GS), `given` (width and length from the specification) and `copy`. Currents at a corner are sums and ratios of other groups' currents, or `mirror`, the group's own current at its nets' voltages. Noise roles are `signal` (drain noise is signal current), `booster` (through the booster's input and band) and `quiet` (common mode, degenerated, or bias). Expressions read the specification (`spec.current.tail`), the search point (`search.pair.l`) and other groups, with `vgs()` of a sized group and `carries()`, the current of the group being sized.

## A sensor team's point

`[point]` of the specification is the point that a sensor team sizes for. The gain target is 2T/C_F with T the integration time, the 27 C trim search aims at it, and the gain row moves with it (the limits file's window of 137 to 139 dB is centred on 138.02 dB, 2T/C_F of the plan). The sensor's capacitance adds to each input node, and the capacitive noise equation counts it with the pair's gates as C_IN, the capacitance that the input brings. Its leakage adds shot noise, 2qI on each input, which reaches the input-referred density as q I. `specs/tia.toml` holds the specification's own point (0.5 pF, no sensor, the limits file's corners and budget), and it sizes to exactly the design before `[point]` existed: the committed `cells/` are redrawn byte for byte.

| Key | Meaning |
|---|---|
| `c_f` | F, sets the gain target 2T/C_F |
| `c_in` | F, the sensor's capacitance on each input |
| `leakage` | A, the sensor's leakage into each input; 0 by default |
| `budget` | A, the current row's limit; the limits file's by default |
| `[[point.corner]]` | `name`, `process` (one of the kit's five), `vdd`, `temp` (-40 to 125 C), `cap` and `res` (`nom`, `high` or `low`); the limits file's corners by default |

A corner's temperature that the tables do not hold is characterised on demand, for that corner's processes and only for the devices that the sizer reads there, into `build/tables/temp/TC/`, and read from there afterwards. The sizer prints a line each time it does so. A process that the kit lacks, a temperature outside -40 to 125 C, or a missing or negative value stops it with a message before anything is written. The sizer does not use `res`: it draws its resistors from the kit's value at tt.

The budget steers the current split. While the specification's split, its tail and both branches, keeps the greatest current over the corners and at tt at the highest supply and temperature under the budget less the sizer's current margin, that split stands. Otherwise the sizer bisects for the largest scale of it, in steps of 0.05 down to 0.3, that fits, tries the tail's share of tail and branches 0.1 higher and lower at that scale, and keeps the best score that fits. It then prints what the budget costs: the worst noise and the least loop gain of that design against those of the specification's split. If even 0.3 of the split does not fit, the design at 0.3 is written and the current row is listed as a miss.

The C_F bank follows the point. Its unit stays the drawn 7.01 um square. The fixed part is the most units that leave the target within reach at every corner of nominal capacitance (code 0 at or below the C_F that the corner's 27 C lag needs) and keep code 0 inside the gain row, less the sizer's margin, at the capacitance corners with their own lag. The trim LSB is the least whole femtofarad whose code 31 reaches the target at every corner. The lag grows with C_F, so the plan is repeated with the lags of the bank before it until it stays (at most six passes). The sizer prints what one fixed unit more reads at code 0 where it reads lowest. If that still lies inside the gain row, the row cannot catch the extra-unit fault, and the sizer lists it as a miss. On the specification's point the plan is the drawn bank, 4 units and a 4 fF LSB, and the extra unit reads 135.88 dB at sf_cold, 1.12 dB below the row. The tiler draws only that bank, and `odelta netlist` draws a design whose bank differs as a schematic only, its units in no array, for the benches of the tool against ngspice (note on predictions). A point that cannot be sized at all, where no candidate of the search can be evaluated at any split (a device outside the tables, or an operating point that does not settle), ends with a message and a design file that holds only `"status": "failed"` and the reason, which the netlister refuses too.

### Three points of our own

Each is a case in `tests/cases/`, sized by `odelta size tests/cases/NAME.toml` on this tree (runs of 2026-12-26), and `tests/test_point.py` sizes each one. The rows below are the sizer's, with the limits file's rows moved as above; none has been run through the benches.

`point_large_cf_cold`: C_F of 1 pF, a 0.5 pF sensor with 1 pA of leakage, at 1.2 V and -40 C over the five processes. The gain target is 132.00 dB.

| Row | Limit | cold_tt | cold_ss | cold_sf | cold_ff | cold_fs |
|---|---|---|---|---|---|---|
| gain (dB) | 130.98 to 132.98 | 132.13 | 132.17 | 132.15 | 132.15 | 132.20 |
| noise (fA/rtHz) | at most 50 | 99.55 | 99.19 | 97.72 | 99.60 | 101.89 |
| current (uA) | at most 2.5 | 2.12 | 2.09 | 2.05 | 2.15 | 2.17 |
| loop gain (dB) | at least 70 | 73.50 | 73.67 | 73.80 | 73.04 | 72.34 |
| phase margin (deg) | at least 60 | 87.41 | 87.28 | 87.40 | 87.57 | 87.53 |

The bank takes 7 fixed units and an 8 fF LSB. One unit more reads 131.09 dB at cold_sf, inside the row, so at 1 pF a 7.01 um unit is too small for the row to catch the fault. The same point without the sensor reads 77.80 to 81.51 fA/rtHz and 76.29 to 77.76 dB of loop gain, so the sensor's 0.5 pF, half again the input node, raises the noise by about a quarter and takes about 4 dB of loop gain through the feedback factor.

`point_short_period`: a 1 us period (T of 0.99 us) at 1.8 V over five processes at the tables' three temperatures. The gain target is 131.95 dB.

| Row | Limit | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| gain (dB) | 130.94 to 132.94 | 131.98 | 131.19 | 131.20 | 131.76 | 131.74 |
| noise (fA/rtHz) | at most 50 | 77.16 | 71.90 | 71.04 | 92.62 | 96.76 |
| current (uA) | at most 2.5 | 2.18 | 2.12 | 2.11 | 2.25 | 2.29 |
| loop gain (dB) | at least 70 | 84.59 | 84.26 | 84.44 | 82.36 | 80.39 |
| phase margin (deg) | at least 60 | 82.55 | 81.84 | 81.98 | 83.04 | 83.07 |

At 1.8 V the specification's split reads 2.40 uA at worst, just over the budget less the sizer's 0.1 uA margin, so the sizer scales it to 0.95 with 0.1 more of it in the tail (1.468 uA in the tail, 0.192 uA in each branch). The bank keeps 4 units with a 3 fF LSB. The lag is a larger part of the shorter T, so the cap-high corners sit 0.76 dB under the target at code 0.

`point_tight_budget_hot`: a 1.8 uA budget at 125 C, tt at 1.8 V and the other four processes at 1.2 V.

| Row | Limit | tt_hot | ff_hot | ss_hot | fs_hot | sf_hot |
|---|---|---|---|---|---|---|
| gain (dB) | 137 to 139 | 137.84 | 137.86 | 137.86 | 137.91 | 137.87 |
| noise (fA/rtHz) | at most 50 | 60.24 | 61.01 | 60.41 | 62.28 | 59.96 |
| current (uA) | at most 1.8 | 1.64 | 1.60 | 1.56 | 1.63 | 1.56 |
| loop gain (dB) | at least 70 | 83.85 | 70.43 | 73.48 | 68.19 | 74.64 |
| phase margin (deg) | at least 60 | 84.83 | 84.91 | 84.75 | 84.92 | 84.82 |

The sizer scales the split to 0.65 with 0.1 more in the tail (1.004 uA and 0.132 uA), 1.64 uA at worst. By its own model that design reads 62.28 fA/rtHz and 68.19 dB at fs_hot against 64.31 fA/rtHz and 63.96 dB for the specification's split, so here the budget costs nothing: the lower branch currents lower the sinks' noise and their g_ds on the folding node, which carries the boosters' noise into the signal. The same holds at the specification's own point by the sizer's model: 0.1 more of the split in the tail reads 61.18 fA/rtHz and 68.18 dB at worst against 64.31 fA/rtHz and 63.96 dB, at 2.30 uA. We have not run such a split through the benches, and the sizer's fixed part of the noise and its loop gain are the parts it reads least well (see The sizer against the benches), so this is a lead for the noise row and not a result.

## How each group is chosen

The currents start from the plan's split, with the tail trimmed from 1.4 to 1.35 uA, because an earlier sizing run of 2026-12-24 with 1.4 uA predicted 2.53 uA at ff_cold: 1.35 uA in the tail, 0.3 uA in each load branch, and 80 nA into `ibias`. Each group's width comes from its gm/ID and current at tt and 27 C. Fingers stay near the tables' 2 um reference width: the open-loop bench of the tests, run on an earlier sizing of 2026-12-24 with fingers of 4.5 um, read a tail current 19 % below the table, because a wider finger falls in another model bin. At every corner the design is evaluated at fixed widths. The description's node rules and currents are solved pass after pass from the tables until no node moves by more than 0.1 uV and no current by more than 1e-7 of itself; the adopted design settles in 11 passes at tt_low, and 80 passes are allowed before the sizer stops with a message. Every device's operating point is then read at its own V_DS and V_SB. The supply current is the current of every device with its drain or source on `vdd`, on both sides, plus `ibias`.

A search over the [L, gm/ID] points of the input pair, the sinks and the loads that `[search]` of `specs/tia.toml` lists keeps the candidate whose least margin is largest. The grid used to be the pair at L = 1 or 2 um and gm/ID = 15 or 20, and the sinks and loads at L = 4 or 8 um and gm/ID = 10 or 14. Once the sizer counts the boosters' noise, that grid picks the pair at (2, 15) and the loads at (8, 10), whose noise the benches read at 85.8 fA/rtHz at fs_hot but whose NMOS cascode they read 310 mV out of saturation at tt_low (study run `resized`, below). The amplifier study kept the landed point, so the list now holds it alone. Margins are counted in units of the sizer's own margin on each row, over four corners (tt_low, ss_cold, ff_hot, fs_hot), and the least saturation margin counts too. The PMOS cascodes use L = 8 um at gm/ID = 15. At the top of the swing at the hot 1.2 V corners they keep only about 0.2 V of V_SD, and the longer channel holds their output resistance there (Loop gain: what was tried). The boosted NMOS cascodes use L = 1 um at gm/ID = 20, since the booster gives them their gain and a short gate loads it less. The sinks and loads keep 0.16 V at the design point (`stack_vds`). Sizing runs with 0.16, 0.18, 0.2 and 0.22 V on the unboosted tree (2026-12-24) gave worst-case loop gains of 56.9, 53.9, 52.3 and 48.2 dB and scores of -8.44, -8.47, -8.83 and -10.91, so 0.16 V was kept. The boosters' sizes are inputs (`[boost]` of `specs/tia.toml`), chosen by the loop probe runs below and, for their 3 pF, by the amplifier study, not by the search. Each resistor's value is its drop over its group's design current, drawn as the fewest equal units of at most 60 um at the kit's 7376 ohm/um less 213 ohm of ends (tt, 27 C, from DC runs of lone units). Its group's output conductance falls by 1 + g R and its drain noise by (1 + g R)^2, and the resistor's 4kT/R reaches the drain as (g R/(1 + g R))^2 of itself, with g the group's gm + gmb; the sizer counts that part apart (`sink_r` in its split).

Per corner the sizer computes:

- A_0 from gm/gds at the V_DS that the stack leaves at each end of the ±0.2 V swing and at the centre. The least of the three is used. Each device on the output is a cascode over the conductance of its source node. A cascode whose gate is the booster's output counts the booster's gain, gm of its input over the conductance of its output node.
- The loop gain with the feedback factor C_F/(C_F + C_IN + C_P). C_P is the bank's measured 27.1 fF, the input switch and its dummy, and 10 fF of wiring.
- The phase margin from the loop's unity crossing into 1 pF plus the CMFB capacitors, against the folding node's pole.
- The lag tau = (C_L + C_F)(C_IN + C_P + C_F)/(g_m C_F).
- The trim code, searched at 27 C for the corner's process, supply and cap setting.
- The gain 2(T - tau)/C_F.
- The noise from the capacitive form of the noise equations in three parts (reset charge, the amplifier's density at 10 kHz, and its aliased white part), with the closed-loop bandwidth at the chosen code into the load, the amplifier's own output and the CMFB capacitors. Every device on the signal path counts, the boosters too: each booster device but its tail reaches the booster's output one to one, the folding node follows the booster's input noise, and the node's own conductance, the sink's and the pair's g_ds, turns it into signal current.
- The supply current, with each booster's tail and its two mirror branches and the replica's current.
- The nonlinearity from the variation of A_0 over the swing.
- The saturation margin V_DS - (4 U_T + overdrive) of every device.
- Reset settling at ss_cold and sf_cold, and the input switch's leakage at ff_hot.

The sizer prints the boosters' gain (30.6 dB to 31.8 dB over the corners in the run below).

## The sized design

From `odelta size specs/tia.toml`, run of 2026-12-26 on this tree (tables of the characterisation run of 2026-12-26, in sign-off's mode). The transistors are those of the boosted design before it, with the PMOS cascodes at 8 um in place of 4 um; the resistors are new:

| Group | Device | W (um) | L (um) | Fingers or units | I_D (uA) | gm/ID at tt, 27 C |
|---|---|---|---|---|---|---|
| input | `pfet_01v8_lvt` | 4.92 | 1 | 3 | 0.675 | 15 |
| tail | `pfet_01v8_lvt` | 57.4 | 8 | 28 | 1.35 | 14 |
| sink | `nfet_01v8_lvt` | 4.74 | 8 | 3 | 0.975 | 14 |
| sink_r, one a side | `res_xhigh_po_0p35` | 0.35 | 5.94 | 1 | 0.975 | |
| cascode_n | `nfet_01v8_lvt` | 0.63 | 1 | 1 | 0.3 | 20 |
| cascode_p | `pfet_01v8_lvt` | 15.6 | 8 | 8 | 0.3 | 15 |
| load | `pfet_01v8_lvt` | 14.14 | 8 | 7 | 0.3 | 14 |
| bias_n, mirror_n | `nfet_01v8_lvt` | 0.57 | 12.71 | 1 | 0.08 | 13.9 |
| bias_r, mirror_r | `res_xhigh_po_0p35` | 0.35 | 41.55 | 1 | 0.08 | |
| bias_p | `pfet_01v8_lvt` | 3.6 | 8 | 2 | 0.08 | 14.2 |
| bias_cn | `nfet_01v8_lvt` | 0.42 | 19.99 | 1 | 0.061 | 11.7 |
| mirror_p | `pfet_01v8_lvt` | 2.74 | 8 | 2 | 0.061 | 14.2 |
| bias_cp | `pfet_01v8_lvt` | 0.42 | 19.99 | 1 | 0.028 | 7.7 |
| mirror_n2 | `nfet_01v8_lvt` | 0.42 | 19.99 | 1 | 0.028 | 13.8 |
| mirror2_r | `res_xhigh_po_0p35` | 0.35 | 58.77 | 2 | 0.028 | |
| replica | `nfet_01v8_lvt` | 2 | 4 | 1 | 0.036 | |
| replica_sink | `nfet_01v8_lvt` | 0.42 | 20 | 1 | 0.036 | |
| replica_r | `res_xhigh_po_0p35` | 0.35 | 45.57 | 2 | 0.036 | |
| boost_tail, each booster | `pfet_01v8_lvt` | 1.26 | 8 | 1 | 0.027 | |
| boost_ref, boost_in | `pfet_01v8_lvt` | 0.42 | 8 | 1 | 0.013 | |
| boost nfet diodes and mirrors (4 a side) | `nfet_01v8_lvt` | 4 | 2 | 2 | 0.013 | |
| boost pfet mirror (2 a side) | `pfet_01v8_lvt` | 0.42 | 4 | 1 | 0.013 | |
| boost compensation, 2 a side | `cap_mim_m3_1` | 27.24 | 27.24 | | | |
| output reset | `nfet_01v8_lvt` | 10 | 0.15 | 4 | | |
| input reset | `nfet_01v8_lvt` | 2 | 0.25 | 1 | | |
| CMFB switches | `nfet_01v8_lvt` | 1 | 0.15 | 1 | | |
| booster reset | `nfet_01v8_lvt` | 1 | 0.15 | 1 | | |

The resistors take their drops at the design currents: the sizer puts 28 nA in `mirror_n2`, so its resistor is 866 kOhm. On the design with 4 um PMOS cascodes it put 24 nA there, where ngspice's operating point read 37 nA, and the resistor of 1.01 MOhm then dropped about 35 mV rather than 24.5. The input reset switch is 2/0.25 um. An earlier sizing run of 2026-12-24 with a 5/0.15 um switch predicted 369 pA of leakage at ff_hot, more than the 50 pA that is 0.1 % of full scale.

Predicted rows:

| Row | Limit | tt | tt_low | ss_cold | ff_hot | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 137 to 139 | 138.03 | 137.99 | 137.83 | 137.92 | 137.92 | 137.88 | 137.82 | 137.91 |
| noise (fA/rtHz) | at most 50 | 52.00 | 52.97 | 46.80 | 62.43 | 61.67 | 46.02 | 46.39 | 64.31 |
| current (uA) | at most 2.5 | 2.29 | 2.19 | 2.09 | 2.28 | 2.22 | 2.28 | 2.05 | 2.32 |
| loop gain (dB) | at least 70 | 82.65 | 74.49 | 77.19 | 66.19 | 69.32 | 82.16 | 77.33 | 63.96 |
| phase margin (deg) | at least 60 | 85.33 | 85.28 | 84.93 | 85.55 | 85.38 | 85.05 | 85.13 | 85.55 |
| nonlinearity (%) | at most 0.5 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| trim code | | 12 | 12 | 0 | 30 | 30 | 0 | 0 | 30 |

The current at tt, 1.8 V and 125 C is 2.33 uA. The boosters give 30.7 to 31.9 dB, and their band (the booster pair's gm over the 3 pF) runs from 7.4 kHz (fs_hot) to 11.2 kHz (sf_cold).

The longest diodes are 19.99 um (the replica sink keeps 20 um), not the 20.2 um at the top of the last model bin. Sign-off runs ngspice in HSPICE mode (`ngbehavior=hsa`), which finds no bin for an L on that edge, and the first run of the gain bench stopped there (2026-12-25). The sizer keeps its longest diodes 1 % inside the tables' longest length, and `tests/test_netlist.py` checks that every L lies below the top edge. The least saturation margin is -131 mV, in the sinks at fs_hot by the sizer's measure (4 U_T plus the overdrive): the resistor's drop comes out of their V_DS, and the sizer puts `vref` at 0.167 V at tt where ngspice's operating point of the open-loop test reads 0.193 V (the narrow diodes on `ibias` and `vbn2` read 19 and 32 mV higher in ngspice than in the W = 2 um tables), so it sees the sinks at 0.126 V of V_DS against ngspice's 0.167 V. The loop bench reads 10.1 mV of margin at sf_cold as the least over the runs by ngspice's own V_DSAT. Reset leaves at most 5e-5 % of the swing after 10 ns (tau below 0.7 ns). The input switch leaks 23 pA at ff_hot.

Misses: noise at five corners (worst 64.31 fA/rtHz at fs_hot), the loop gain at ff_hot, ss_hot and fs_hot by the sizer's own model (worst 63.96 dB at fs_hot), and saturation at every corner. The loop gain is held at the ends of the swing here; the loop bench measures it from the states at the end of a period with no input and at both full scales. The hot corners also run the trim near its top code. The causes, in the order to mend them:

- By the sizer's count the boosters carry 64 % of the amplifier's noise power at 10 kHz at fs_hot, the pair 17 % and the sinks with their resistors 15 % (the bench's split is below).
- 1.2 V leaves 0.4 V for two stacked devices at each end of the swing, so every stacked device runs with little margin, and the resistor's drop comes out of the sinks' share. The PMOS cascodes' bias is a narrow, long diode that does not follow them over temperature.
- The pair's V_SG, with `vcmi` at 0.35 V, leaves the folding node at most 0.27 V at fs_hot (Why the noise row is out of reach at fs_hot).

## The sizer against the benches

The sizer's rows against the benches at every corner, sizer first. The benches are the sign-off run of 2026-12-26 on 362f2ca (note on the benches); the sizer is `odelta size specs/tia.toml` on this tree. The sizer counts no current of `vcmo` and `vcmi`; the bench does.

| Row | Held to | tt | tt_low | ss_cold | ff_hot | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| noise (fA/rtHz) | 20 % | 52.00 / 49.72 | 52.97 / 50.22 | 46.80 / 43.95 | 62.43 / 61.75 | 61.67 / 60.56 | 46.02 / 43.59 | 46.39 / 44.71 | 64.31 / 64.34 |
| gain (dB) | 0.3 dB | 138.03 / 137.99 | 137.99 / 138.00 | 137.83 / 137.68 | 137.92 / 137.88 | 137.92 / 137.88 | 137.88 / 137.75 | 137.82 / 137.64 | 137.91 / 137.77 |
| current (uA) | 5 % | 2.29 / 2.40 | 2.19 / 2.29 | 2.09 / 2.20 | 2.28 / 2.38 | 2.22 / 2.33 | 2.28 / 2.38 | 2.05 / 2.18 | 2.32 / 2.41 |
| loop gain (dB) | 3 dB | 82.65 / 84.62 | 74.49 / 78.69 | 77.19 / 80.62 | 66.19 / 71.98 | 69.32 / 74.22 | 82.16 / 83.47 | 77.33 / 79.17 | 63.96 / 66.78 |

The noise holds at every corner, within -0.05 % (fs_hot) to +6.5 % (ss_cold), and the gain within 0.18 dB. The current lies 3.9 % to 6.0 % under the bench and misses at sf_cold (`odelta:miss:sizer_current_sf_cold`); on the slow design it lay within 1.6 %. The bench's part from `vcmo` is 3 nA (ff_cold) to 37 nA (ss_hot), 17 nA at sf_cold; the rest is not yet traced (the sizer's mirror that biases the tail carries 79.2 nA at tt with degeneration against 85.0 nA without, and ngspice's bias diodes read 19 to 32 mV above the tables, see the sized design). The sizer before the description took the tail's and the loads' currents at guessed V_DS; solving every node moved its rows by at most 0.7 dB of loop gain, 0.4 fA/rtHz of noise and 0.04 uA of current. The boosters' aliased part is the aliasing gain of the booster's and the loop's poles less the baseband of the same poles (`tests/test_sizing.py` sums the aliases one by one against it). The boosters' noise counts through the folding node's conductance and through their own band, the booster pair's gm over the 3 pF (7.4 kHz to 11.2 kHz).

The loop gain misses at four corners, 3.4 dB (ss_cold) to 5.8 dB (ff_hot) under the probe, and holds at tt, ff_cold, sf_cold and fs_hot (1.3 to 2.8 dB under). The sizer takes the least of the gains at the swing's centre and at each of its ends, while at full scale one output sits at each end and the differential gain is the mean of the two halves'; on the slow design taking the mean instead read 0.7 dB under to 11.2 dB over the probe and would have shown the row met at fs_hot, so the least was kept. On this design the sizer also puts `vref` 26 mV under ngspice's, which leaves its sinks at 0.126 V of V_DS against 0.167 V and their g_ds three times ngspice's at tt; the open-loop test reads A_0 at 84.9 dB against ngspice's 87.7 dB (`odelta:miss:open_loop_a0_degenerated`). Each loop-gain miss is on `signoff/pending` as `odelta:miss:sizer_loop_gain_CORNER`.

At tt the noise splits as follows (sizer against the noise bench of the tests, which refers the bench's printed white and flicker densities through its printed gain and noise gain; runs of 2026-12-25 with the PMOS cascodes at 4 um, whose lengthening moved the sign-off noise by at most 0.07 fA/rtHz at any corner):

| Part | Sizer (fA/rtHz) | Bench (fA/rtHz) |
|---|---|---|
| reset charge | 35.66 | 34.92 |
| amplifier at 10 kHz, fixed | 22.76 | 15.40 |
| aliased white part | 30.29 | 31.95 |

The reset and aliased parts hold within 20 %; the fixed part lies 48 % over (`odelta:miss:sizer_fixed_part_tt`). The bench's fit of white plus 1/f over 100 Hz to 100 kHz takes the boosters' band, flat below about 10 kHz and falling above, partly as 1/f; its fixed part is its fit at 10 kHz, and its raw `.noise` density there reads 10 % above the fit (tt_low, 139.6 against 126.4 nV/rtHz). The per-device `.noise` of the bench's deck at tt_low gives the boosters 25 % of the amplifier's noise power at 10 kHz, where the sizer gives them 54 %: at tt_low the sizer's folding node carries the sinks' inflated g_ds, which turns more of the boosters' input noise into signal current. Neither cause was checked by a run that removes it.

At fs_hot the five largest groups of the noise bench's per-device summary at 10 kHz (the test's own run of 2026-12-25 with the PMOS cascodes at 4 um, which adds back the kit resistors' noise) against the sizer's split, in percent of the amplifier's noise power, each within 30 %:

| Group | Bench | Sizer |
|---|---|---|
| input | 18.7 | 17.5 |
| sink | 14.9 | 11.0 |
| boost_sink | 11.0 | 12.2 |
| boost_diode_ref | 10.8 | 11.8 |
| boost_diode_in | 10.4 | 11.8 |

The boosters together carry 56.2 % by the bench and 64.0 % by the sizer, and the sinks' resistors 4.9 % and 3.9 %. On the slow design the pair and three booster groups lay more than 30 % off; there the sizer gave the sinks 35.7 % against 27.9 %. The probe's unity-gain frequency at fs_hot lies within 20 % of beta g_m/(2 pi C_Leff) from the sizer's g_m and capacitances (`tests/test_loop_bench.py`); the sizer's own f_u at code 0 reads 0.955 MHz against the probe's 0.793 MHz, which carries the extracted bank and 10 fF of wiring on each input node.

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
| PMOS cascodes at L = 8 um in place of 4 um, degenerated design | 66.8 to 84.6 | 86.1 to 88.1 | yes |
| PMOS cascodes at L = 12 um and 16 um | 72.60 and 72.44 at ff_hot, against 72.62 with 8 um | | no: no more than 8 um |

The two rows on the sized design are whole sign-off runs of 2026-12-25. The last two rows are of 2026-12-26. At the top of the swing the PMOS cascodes keep about 0.21 V of V_SD at ff_hot, and with 4 um the probe, run from the settled periodic state with the extracted C_F bank and 10 fF of wiring, read 69.90 dB there (signoff sim). The 8 um row is the sign-off run on 362f2ca, with the same probe; the 12 um and 16 um figures are signoff sim runs at ff_hot and fs_hot only, on the probe before its settled state, where 8 um read 72.62 dB. The booster costs 27 nA of tail and as much again in its mirrors on each side, and the replica 36 nA. To pay for it, the `vbn2` diode now carries 61 nA instead of 143 nA, since it only drives the replica's gate.

## Amplifier study

The plan asks for the amplifier to be chosen by a measured study at all eight corners. Five amplifiers and two families of variants of the slow design have been run, each through the gain, linearity, current, loop and noise benches at every corner, and each again with 1 pF of `cap_mim_m3_1` more on each output inside `tia`, so that the fixed and the aliased parts of its noise come apart. `doc/studies/amplifier/candidates.py` writes the netlists beside itself from `cells/tia.spice` and, for `resized`, from the TIA that `odelta size doc/studies/amplifier/full_grid.toml` and `odelta netlist` draw, `run.sh` runs the benches on one netlist in a copy of the repository (`signoff sim signoff/tia.toml BENCH --schematic --samples 0`), and `collect.py` reads the run logs into the table below and into `results.md`, which also names every run that failed a check of its own bench. The runs are `signoff sim` runs of 2026-12-25, on the benches of 39aa97d for the first five, of 3acd40e for the degenerated and common-source booster variants, and of 7498243, whose noise bench adds back the kit resistors' thermal noise, for the `degenerated_kit` variants, which `candidates.py` writes from `cells/tia.spice` of 21b7df8, the slow design. `degenerated_kit_bias` at the base load was run again on the benches of 7209036, whose loop probe holds every net of the amplifier in its nodeset, and `degenerated_sized`, the adopted design as the sizer draws it (`cells/tia.spice` of 288ea11), on those of 6eeb4d3, whose noise bench does the same. The commands, from the repository's root:

```
odelta size doc/studies/amplifier/full_grid.toml --out build/study/design.json
odelta netlist --design build/study/design.json --out build/study tia
python3 doc/studies/amplifier/candidates.py doc/studies/amplifier/netlists build/study/tia.spice
doc/studies/amplifier/run.sh doc/studies/amplifier/netlists/NAME.spice RUNS/run_NAME    # each netlist
python3 doc/studies/amplifier/collect.py RUNS boosted plain quiet resized slow degenerated degenerated_low \
    degenerated_centred degenerated_kit degenerated_kit_cold degenerated_kit_bias degenerated_sized csboost \
    csboost_tail csboost_small
```

| Candidate | What it is |
|---|---|
| boosted | the landed design, from `odelta size` |
| plain | the unboosted folded cascode that the sizer drew before the boosters (6fe96fb), its bias diodes at 19.99 um |
| resized | the boosted design as the sizer sizes it over its earlier search grid once it counts the boosters' noise: pair at L = 2 um, loads at gm/ID = 10 |
| degenerated, degenerated_low, degenerated_centred | the slow design with every sink finger and every nfet on `ibias` (the CMFB's reference diode and its mirrors) over its own resistor to `vss`, sized from the device's current at tt for a drop of 75, 50 and 50 mV under the sinks and 75, 50 and 35 mV on the bias side; the first also lifts `vref` by 18 mV with a resistor under the `vbn2` diode. The resistors are ngspice's plain `R`, a study stand-in for `res_xhigh_po` with its thermal noise and without its process spread or temperature coefficient |
| degenerated_kit, degenerated_kit_cold, degenerated_kit_bias | the same with `res_xhigh_po_0p35` units (at most 60 um, in series) in place of the ideal resistors, their lengths from the kit's 7376 ohm/um at tt; the drops are 50 and 35 mV, 42.5 and 30 mV, and 42.5 and 24.5 mV. The units read 15 % more at the cold corners and 15 % less at the hot ones, and ngspice applies no temperature coefficient to their body |
| degenerated_sized | `degenerated_kit_bias` as `odelta size` and `odelta netlist` draw it from `odelta/topologies/degenerated_folded_cascode.toml`: one resistor a side under the three sink fingers, and each bias resistor from the sizer's design current rather than ngspice's (1.01 MOhm under `mirror_n2` against 662 kOhm); adopted, and later drawn with PMOS cascodes of 8 um in place of 4 um (Loop gain: what was tried) |
| csboost, csboost_tail, csboost_small | the slow design with each booster replaced by one nfet common-source device (gate on the folding node, drain on the cascode's gate) and a 0.42/8 um pfet source from `vbp`, about 10 nA; the replica and the `vbn2` branch go, and the 3 pF stay. The device is 16/4 um, 16/4 um with the freed current in four more tail fingers, and 8/2 um with that tail |
| slow | the boosted design with 3 pF in place of 30 fF on each booster's output, as two 1.5 pF units, which slows the boosters from about 1 MHz to about 10 kHz of unity gain (7.7 kHz to 11.8 kHz over the corners, the booster pair's gm over the capacitance, by the sizer) |
| quiet | plain resized for noise, with sizes chosen from the tables and edited into the netlist by `candidates.py`: tail 28 to 34 fingers, pair 3 to 6 fingers, load branches 7 to 4 fingers and PMOS cascodes 5 to 3, sinks 2 x 1.6/8 um at a higher current density (lower gm/ID) with the CMFB's reference diode at 0.42/19 um to match them, and the PMOS cascodes' diode 1.26/19.99 um for the larger current that the new reference mirrors into it |

Worst corner of each row; a star marks a figure from a run that failed a check of its bench, and the noise parts are at the noise's worst corner. The fixed and aliased parts come from a fit of the amplifier's noise power, a + b f_cl, through the two loads at that corner.

| Candidate | Noise (fA/rtHz) | Reset, fixed, aliased | Loop gain, least of three states (dB) | Phase margin (deg) | Gain (dB) | Nonlinearity (%) | Current with references (uA) | Saturation margin (mV) |
|---|---|---|---|---|---|---|---|---|
| boosted | 108.4 (fs_hot) | 40.9, 18.7, 98.7 | 63.9 (fs_hot) | 78.4 (fs_hot) | 137.76 (sf_cold) to 138.01 (tt_low) | 0.082 (fs_hot) | 2.478 (ff_cold) | 6.1 (fs_hot) |
| boosted, 1 pF more | 93.1 (fs_hot) | 42.7 | 64.3 (fs_hot) | 80.8 (fs_hot) | 137.14 (sf_cold) to 138.04 (tt) | 42.6* (ss_cold) | 2.497 (tt) | 8.8 (fs_hot) |
| plain | 65.2 (fs_hot) | 41.4, 17.2, 47.3 | 50.5 (fs_hot) | 85.7 (ff_cold) | 137.70 (sf_cold) to 138.02 (tt_low) | 0.185 (fs_hot) | 2.387 (ff_cold) | 15.6 (ss_hot) |
| plain, 1 pF more | 58.8 (fs_hot) | 44.2 | 51.6* (fs_hot) | 87.7* (ff_hot) | 137.00 (sf_cold) to 138.06 (tt_low) | 5.77* (ss_cold) | 2.417 (tt) | 19.5* (ss_hot) |
| quiet | 63.2 (fs_hot) | 46.9, 13.6, 40.1 | 34.4* (fs_hot) | 83.3* (ff_cold) | 136.78 (fs_hot) to 138.02 (tt_low) | 11.9* (ss_cold) | 2.432 (fs_hot) | -56.4* (ss_hot) |
| quiet, 1 pF more | 63.6 (fs_hot) | 54.6 | 42.9* (fs_hot) | 86.4* (ff_cold) | 135.75 (sf_cold) to 137.83 (ss_hot) | 23.3* (ff_cold) | 2.497 (fs_hot) | -6.4* (ss_hot) |
| resized | 85.8 (fs_hot) | 43.9, 21.0, 70.7 | 60.9 (fs_hot) | 85.3 (fs_hot) | 137.60 (sf_cold) to 138.00 (tt_low) | 0.128 (fs_hot) | 2.484 (tt) | -309.9* (tt_low) |
| resized, 1 pF more | 73.0 (fs_hot) | 47.0 | 61.3* (fs_hot) | 87.6* (fs_hot) | 136.81 (sf_cold) to 137.93 (tt) | 6.21* (ss_cold) | 2.519 (tt) | 4.6* (fs_hot) |
| slow | 71.3 (fs_hot) | 41.7, 22.3, 53.3 | 63.9 (fs_hot) | 87.6 (sf_cold) | 137.70 (sf_cold) to 138.03 (tt_low) | 0.267 (fs_hot) | 2.476 (ff_cold) | 6.1 (fs_hot) |
| slow, 1 pF more | 63.8 (fs_hot) | 44.8 | 65.4* (fs_hot) | 88.7* (sf_cold) | 137.00 (sf_cold) to 138.04 (tt) | 5.58* (ss_cold) | 2.495 (tt) | 11.6* (ss_hot) |
| degenerated | 64.5 (fs_hot) | 42.1, 20.2, 44.5 | 56.8* (fs_hot) | 85.4 (ss_cold) | 137.66 (fs_hot) to 138.03 (tt_low) | 0.381 (fs_hot) | 2.480 (fs_hot) | -21.1* (ss_hot) |
| degenerated, 1 pF more | 59.5 (fs_hot) | 45.3 | 59.3* (fs_hot) | 87.5* (ss_cold) | 136.97* (sf_cold) to 138.06 (tt_low) | 2.680* (fs_hot) | 2.514 (fs_hot) | -16.3* (ss_hot) |
| degenerated_low | 64.7 (fs_hot) | 41.8, 19.2, 45.4 | 62.0* (fs_hot) | 85.7 (sf_cold) | 137.69 (sf_cold) to 138.03 (tt_low) | 0.298 (fs_hot) | 2.477 (fs_hot) | -1.6* (fs_hot) |
| degenerated_low, 1 pF more | 59.2 (fs_hot) | 44.7 | 63.8* (fs_hot) | 87.6* (sf_cold) | 136.98 (sf_cold) to 138.06 (tt_low) | 2.718* (sf_cold) | 2.512 (fs_hot) | 2.6* (ss_hot) |
| degenerated_centred | 63.4 (fs_hot) | 41.5, 17.6, 44.6 | 65.2 (fs_hot) | 85.7 (sf_cold) | 137.67 (sf_cold) to 138.01 (tt_low) | 0.192 (fs_hot) | 2.453 (fs_hot) | 9.6 (sf_cold) |
| degenerated_centred, 1 pF more | 57.9 (fs_hot) | 44.2 | 66.4* (fs_hot) | 87.6* (sf_cold) | 136.93 (sf_cold) to 138.04 (tt_low) | 4.384* (sf_cold) | 2.472 (fs_hot) | 9.5* (sf_cold) |
| degenerated_kit | 64.1 (fs_hot) | 41.5, 17.9, 45.4 | 65.1 (fs_hot) | 85.5 (sf_cold) | 137.64 (sf_cold) to 138.01 (tt_low) | 0.201 (fs_hot) | 2.454 (fs_hot) | 2.2 (sf_cold) |
| degenerated_kit, 1 pF more | 58.4 (fs_hot) | 44.3 | 66.3* (fs_hot) | 87.5* (sf_cold) | 136.89 (sf_cold) to 138.04 (tt_low) | 4.792* (sf_cold) | 2.475 (fs_hot) | 2.1* (sf_cold) |
| degenerated_kit_cold | 64.7 (fs_hot) | 41.5, 18.4, 46.1 | 65.0 (fs_hot) | 85.8 (sf_cold) | 137.67 (sf_cold) to 138.02 (tt_low) | 0.208 (fs_hot) | 2.455 (fs_hot) | 10.7 (sf_cold) |
| degenerated_kit_cold, 1 pF more | 58.9 (fs_hot) | 44.3 | 7.5* (tt) | 87.7* (sf_cold) | 136.94 (sf_cold) to 138.05 (tt_low) | 4.314* (sf_cold) | 2.477 (fs_hot) | -600.8* (tt) |
| degenerated_kit_bias | 64.4 (fs_hot) | 41.5, 17.8, 45.9 | 65.6 (fs_hot) | 85.8 (sf_cold) | 137.66 (sf_cold) to 138.02 (tt_low) | 0.181 (fs_hot) | 2.447 (fs_hot) | 10.9 (sf_cold) |
| degenerated_kit_bias, 1 pF more | 58.5 (fs_hot) | 44.2 | 66.8* (fs_hot) | 87.7* (sf_cold) | 136.92 (sf_cold) to 138.05 (tt_low) | 5.361* (sf_cold) | 2.463 (fs_hot) | 10.8* (sf_cold) |
| degenerated_sized | 64.4 (fs_hot) | 41.5, 18.3, 45.7 | 65.9 (fs_hot) | 85.7 (sf_cold) | 137.64 (sf_cold) to 138.00 (tt_low) | 0.196 (fs_hot) | 2.414 (fs_hot) | 10.1 (sf_cold) |
| degenerated_sized, 1 pF more | 58.7 (fs_hot) | 44.4 | 67.1* (fs_hot) | 87.9* (ff_cold) | 136.87 (sf_cold) to 138.01 (tt_low) | 6.819* (sf_cold) | 2.432 (fs_hot) | -300.3* (tt_low) |
| csboost | 68.3 (fs_hot) | 41.3, 17.4, 51.6 | 40.5* (ss_cold) | 76.6 (ss_hot) | 137.73 (ss_cold) to 138.05 (tt_low) | 0.196 (ff_hot) | 2.257 (ff_cold) | -135.0* (ss_cold) |
| csboost, 1 pF more | 60.3 (ff_hot) | 44.4 | 61.6* (sf_cold) | 82.2* (ss_hot) | 137.09 (sf_cold) to 138.03 (tt_low) | 65.634* (ss_cold) | 2.289 (tt) | -60.5* (sf_cold) |
| csboost_tail | 67.8 (fs_hot) | 41.0, 14.7, 51.9 | 44.1* (ss_cold) | 75.7 (tt) | 137.73 (ff_hot) to 138.05 (tt) | 0.226 (ff_hot) | 2.442 (ff_cold) | -115.4* (ss_cold) |
| csboost_tail, 1 pF more | 59.5 (ff_hot) | 44.0 | 61.7* (sf_cold) | 81.7* (ss_hot) | 137.28 (sf_cold) to 137.99 (tt) | 67.302* (sf_cold) | 2.466 (tt) | -61.5* (sf_cold) |
| csboost_small | 65.0 (fs_hot) | 41.0, 14.5, 48.3 | 39.0* (ss_cold) | 84.0 (ss_hot) | 137.77 (ff_hot) to 138.05 (tt) | 0.174 (ff_hot) | 2.442 (ff_cold) | -148.9* (ss_cold) |
| csboost_small, 1 pF more | 57.8 (ff_hot) | 43.4 | 60.8* (sf_cold) | 86.5* (ss_hot) | 137.27 (sf_cold) to 137.99 (tt) | 61.921* (ff_cold) | 2.466 (tt) | -61.9* (sf_cold) |

No candidate meets the noise row at fs_hot or the loop-gain row over the swing. Among the candidates whose runs at the base load pass every check of their benches, the degenerated design has the least worst-corner miss: `degenerated_sized` reads 64.4 fA/rtHz at fs_hot (2.2 dB over the row) and 65.9 dB of loop gain there (4.1 dB under), against the slow design's 71.3 fA/rtHz (3.1 dB over) and 63.9 dB (6.1 dB under). It meets the noise row at tt (49.77 fA/rtHz) and the three cold corners (43.7 to 44.8), misses it by 0.27 at tt_low (50.27), and meets the loop-gain row at every corner but fs_hot (70.6 dB at ff_hot, 72.9 at ss_hot); every other row holds, with the current at most 2.414 uA (fs_hot) and the nonlinearity at most 0.196 % (fs_hot). The full rerun of `degenerated_kit_bias` reads the same within 0.06 fA/rtHz and 0.3 dB, and its linearity deck's CMFB drift at ss_cold is 1.179 mV in both (limit 1.4 mV). It is adopted as the sizer draws it, and `cells/` holds it. The slow design was adopted before it, with one addition that the degenerated design keeps: the slow boosters carry the last period across the reset (the gain bench's second +I period differed from the first by 776 uV at fs_hot), so a 1/0.15 um switch on `rst` shorts the two boosters' outputs in reset, which took that to 253 uV at fs_hot (signoff sim of 2026-12-25) and left the noise and loop gain unchanged. The adopted design's sign-off figures are in the note on the benches. What the runs show:

- The boosted amplifier's noise is mostly aliased (98.7 of 108.4 fA/rtHz at fs_hot). Per device, the `.noise` of the noise bench's integration-phase deck at fs_hot, with a summary per device, puts 72 % of the output noise power at 10 kHz in the boosters, 54 % in their four nfet diode and mirror groups alone, then 17 % in the sinks, 9 % in the pair and 2 % in the loads. At 300 kHz the boosters' share is 79 %, so their noise is white and aliases in full. We read it as reaching the output through the folding node's conductance, which the booster's input noise drives; this was not checked by a separate run.
- Without boosters the aliased part halves (47.3 fA/rtHz) and the sinks carry 59 % of the noise power at fs_hot, the pair 32 % and the loads 9 %. The loop gain at fs_hot falls to 61.4 dB at zero input and 50.5 dB at the end of a full-scale period.
- Giving the sinks a lower gm/ID takes the NMOS side's headroom. In the quiet candidate the outputs no longer reach full scale (the loop bench's negative full-scale period ends at -349 mV at fs_hot), a cascode leaves saturation by 56 mV at ss_hot, and the loop gain at the swing end falls to 34.4 dB. Its noise gains little (63.2 fA/rtHz) because the gain at fs_hot falls to 136.78 dB, which raises the referred reset part to 46.9 fA/rtHz.
- Slowing the boosters takes their noise out of the loop's band: the aliased part at fs_hot falls from 98.7 to 53.3 fA/rtHz, and the row from 108.4 to 71.3. The boosted loop gain stays (63.9 dB at fs_hot), because the boosters still hold the low frequencies, and the phase margin rises to 87.6 degrees at least. The cost is the carry-over above and a nonlinearity of up to 0.267 % at fs_hot (0.082 % before), inside the 0.5 % row. 1 pF more per output takes the slow design to 63.8 fA/rtHz at fs_hot, and costs the cold corners their gain and full scale as in the other candidates.
- Counting the boosters' noise moves the sizer's choice over its earlier grid to a pair at L = 2 um and loads at gm/ID = 10 (resized). That design reads 85.8 fA/rtHz at fs_hot against the landed design's 108.4, with a longer lag (a reset part of 43.9), but at tt_low an NMOS cascode leaves saturation by 310 mV at negative full scale and the loop bench fails there, and its least loop gain at fs_hot is 60.9 dB.
- 1 pF more per output lowers only the aliased part (plain 65.2 to 58.8 fA/rtHz) and costs the cap-high cold corners their gain (plain 137.00 dB at sf_cold at code 0). With it the linearity deck's end points span less than 800 mV at the cold corners in every candidate, and that deck fails there. With `degenerated_sized` the loop deck's full-scale periods end 4.5 to 21.5 mV short of 400 mV at five corners, and at tt, ss_cold and sf_cold one of the three runs finds no unity crossing in its sweep; neither was looked into further, since the extra load serves only to split the noise.
- The kit's `nfet_01v8_lvt` is the noisy device: at fs and 125 C the tables give its drain noise as gamma = S_id/(4kT g_m) of 1.4 to 2.8 for gm/ID of 5 to 18, against 0.7 to 1.5 for `pfet_01v8_lvt` at gm/ID of 5 to 12 (L of 1 to 8 um, V_DS of 0.15 and 0.25 V). Any nfet that carries the pair's current therefore adds more noise than the pair unless its gm is well below the pair's, which at 1.2 V the swing does not leave room for.
- Degenerating the sinks halves their white noise power, as 4kT[gamma g_m/(1 + g_m R)^2 + (1/R)(g_m R/(1 + g_m R))^2] predicts. At fs_hot, in the per-device `.noise` of the noise bench's integration-phase deck, the sinks and their resistors fall from 124 to 85 nV/rtHz at 300 kHz, and the aliased part from 53.3 to 44.6 fA/rtHz. At 10 kHz the boosters stay near 180 nV/rtHz and become 61 % of the noise power. `degenerated_centred` meets the row at five corners (49.4 at tt, 49.99 at tt_low, 43.6 to 44.6 cold) and reads 61.1, 59.7 and 63.4 fA/rtHz at ff_hot, ss_hot and fs_hot, with 65.2 dB of loop gain at fs_hot. Every run of it passes its bench's own checks but linearity at ss_cold, whose CMFB drift reads 1.406 mV against 1.4. The folding node already sits at 0.252 V at fs_hot, so a drop under the sinks must come out of their V_DS: 75 mV took the NMOS cascodes out of saturation at full scale, 50 mV is about what the sinks' margin at sf_cold allows, and the bias side's drop must sit 15 mV lower to keep the outputs' common mode. The resistors here are ideal; with the kit's `res_xhigh_po` the noise bench adds their thermal noise back (see the note on the benches).
- With the kit's `res_xhigh_po_0p35` in place of the ideal resistors, and their noise added back by the noise bench (in the fs_hot run of `degenerated_kit_bias` the add-back carries 4.9 % of the amplifier's input noise power at 10 kHz), the degenerated design holds: `degenerated_kit_bias` reads 49.73 (tt), 50.20 (tt_low), 43.60 to 44.69 (cold), 61.76 (ff_hot), 60.56 (ss_hot) and 64.35 fA/rtHz (fs_hot), with 65.6 dB of loop gain at fs_hot. The linearity deck's CMFB drift at ss_cold follows the bias side's drop, not smoothly (1.18 mV with 24.5 mV on the bias side, 1.42 mV with 30 mV, 1.33 mV with 42.5 mV, against 1.4 mV). The loop deck's operating point in a held state failed at tt in `degenerated_kit` and at ff_cold in the first run of `degenerated_kit_bias`, and the noise bench's amplifier deck at tt_low in the first run of `degenerated_sized`: the units' voltage-dependent body sends Newton to a false point or overflows during gmin stepping, where plain resistors of the values the units read converge at once. Both benches now hold every net of the amplifier in their nodeset (note on the benches), and with it every run of `degenerated_kit_bias` and `degenerated_sized` at the base load passes its bench's checks; `degenerated_sized` read 50.27 fA/rtHz at tt_low once its noise bench held every net. The kit variants other than these two were not rerun with the new nodesets.
- A common-source booster holds the folding node at its own V_GS, which spreads wider over the corners than the node may move. At ss_cold, ff_cold and sf_cold the NMOS cascodes leave saturation at positive full scale (by 134, 25.5 and 13.6 mV with 16/4 um) and the loop gain at ss_cold falls to 39 to 44 dB, while at the hot corners it meets the row (72.6 dB at fs_hot with 8/2 um). Its gate on the folding node lowers the fold pole, and the closed loop's wider noise band takes back much of what the quieter booster gives: the cold corners read 50.0 to 50.3 fA/rtHz with 16/4 um against 47.7 to 48.0 for the adopted design. With 8/2 um and four more tail fingers the row reads 65.0 fA/rtHz at fs_hot, and the booster and its source carry 17 % of the noise power at 10 kHz there.

### Why the noise row is out of reach at fs_hot

The pair's V_SG at its current density (0.137 uA/um, L = 1 um) is 0.135 V at fs_hot and 0.734 V at sf_cold, from the tables. With `vcmi` at 0.35 V the tail node is then at 0.485 V at fs_hot, so the pair's drains may sit at 0.270 V at most (4 U_T plus the overdrive below the tail node), and at 1.084 V at sf_cold, which leaves the tail 0.116 V at 1.2 V. Moving `vcmi` gives the drains room at fs_hot only by taking it from the tail at sf_cold. Whatever carries the pair's current away from its drains therefore has at most 0.27 V at fs_hot. For an `nfet_01v8_lvt` sink that means gm/ID of 12 or more, where its gamma is about 1.8, against the pair's gm/ID of 12.5 and gamma of about 0.75. At equal current the sink then adds at least 2.3 times the pair's noise power, so gamma_eff, the noise of every device over the pair's g_m, is at least 2.5.

The noise bench's amplifier part follows 4kT gamma_eff T_s/(g_m tau) (C_F + C_IN + C_P)^2/(2(T - tau))^2 for a single-pole loop, with T_s the period and tau the lag. For the plain design at fs_hot (gamma_eff 3.85 from its per-device split, g_m 8.4 uS, tau 163 ns) this gives 46.3 fA/rtHz against the bench's 49.4 for its white part alone (50.4 with the flicker part). At best, the whole current budget less `ibias`, one bias branch and the references (2.3 uA) goes into the tail, which gives the pair 14.4 uS at fs_hot, and the lag at fs_hot grows to 15 % of T, beyond which the cap-high cold corners lose their gain (their g_m is 1.4 times larger, so their lag is 11 % of T). That leaves 22.6 fA/rtHz of amplifier noise, while the reset part grows with the lag from 40.9 to 44.2 fA/rtHz, for 49.6 fA/rtHz in all with no branch current, no load, no bias device and no flicker noise. Any folded cascode with this pair, this `vcmi` and transistor sinks therefore misses the row at fs_hot, and so does a second stage behind one.

A resistor in the sink escapes that bound. A sink that is all resistor gives 4kT I/V, about 4.3 uS at 1.15 uA and 0.27 V against the pair's 14.4 uS, so gamma_eff falls from 2.5 to about 1.05 and the best case above to about 47 fA/rtHz. Such a sink leaves the folding node at the resistor's conductance, though, so the NMOS side's resistance falls to about g_m r_o R, the loop-gain row needs a booster, and the node's conductance turns the booster's input noise into signal current. In the degenerated runs the boosters became 61 % of the noise power at 10 kHz at fs_hot. Within the 50 mV of drop that the sinks' margin at sf_cold leaves, the best measured is 63.4 fA/rtHz at fs_hot (`degenerated_centred`, ideal resistors), and 64.4 with the kit's resistors (`degenerated_sized`, adopted). The row therefore needs a change of the plan, or a booster whose noise does not reach the folding node's conductance: a `vcmi` that follows the pair's V_SG over process and temperature, a higher lowest supply, or an input pair whose drains do not feed nfet devices.

### Quiet booster, calculated from the tables

A quiet booster has one device per side in place of the present pair and mirrors. `doc/studies/booster/quiet_booster.py` reads the range that the folding node may take at each corner from the tables, with the landed design's sizes and currents and the sizer's operating point, and asks where each single-device booster puts the node (run of 2026-12-25 on this tree, `PYTHONPATH=. python3 doc/studies/booster/quiet_booster.py`, about 2 minutes). The node's floor is the sinks' saturation, its ceiling the pair's and, at the outputs' 0.4 V end, the NMOS cascode's. By the sizer's measure (4 U_T plus the overdrive) the range is empty at all three hot corners, so the working measure is the model's own V_DSAT:

| Corner | Floor (V) | Ceiling, pair (V) | Ceiling, cascode (V) | Fold today (`vref`, V) | nfet CS, 32/8 um at 10 nA (V) |
|---|---|---|---|---|---|
| tt, tt_low | 0.118 | 0.731 | 0.318 | 0.170, 0.162 | 0.263, 0.260 |
| ss_cold | 0.097 | 0.970 | 0.333 | 0.138 | 0.352 |
| ff_hot | 0.148 | 0.441 | 0.296 | 0.195 | 0.135 |
| ss_hot | 0.151 | 0.627 | 0.294 | 0.194 | 0.175 |
| ff_cold | 0.095 | 0.784 | 0.335 | 0.148 | 0.315 |
| sf_cold | 0.096 | 1.030 | 0.334 | 0.138 | 0.305 |
| fs_hot | 0.150 | 0.374 | 0.295 | 0.197 | 0.184 |

- An nfet common-source booster (gate on the folding node, source on `vss`, a pfet source from `vbp` as its load) holds the node at its own V_GS. Over widths of 0.42 to 32 um, lengths of 1 to 8 um and 10 to 100 nA, the best, 32/8 um at 10 nA, misses the cascode's ceiling by 19 mV at ss_cold and the sinks' floor by 13 mV at ff_hot. Its V_GS spreads 0.217 V between those corners, where the range leaves 0.185 V, and a lower current density lowers V_GS but widens the spread.
- A pfet common-source booster from `vdd` puts the node at `vdd` less its V_SG, 0.43 to 1.29 V.
- A pfet common-source booster whose source a replica holds one V_SG above `vref` keeps the node at `vref`, but its drain reaches only its source less V_DSAT, 0.27 to 0.36 V short of the NMOS cascode's gate at the hot corners.

Where it fits, a common-source booster is quiet. At 2/4 um and 10 nA its input noise at 10 kHz is 0.23 to 0.42 uV/rtHz against the present booster's 0.86 to 1.51, and counted through the folding node's conductance without any band it gives 3 % to 10 % of the amplifier's noise power (10 % at fs_hot), against 32 % to 62 % for the present booster. The two sides draw 19 to 23 nA, and it needs no `vref`, which frees the 203 to 225 nA of today's boosters, replica and `vbn2` branch.

Run through the benches as `csboost`, `csboost_tail` and `csboost_small` (Amplifier study, above), the common-source booster misses as the tables foretell: the NMOS cascodes leave saturation at positive full scale at the three cold corners, by up to 149 mV at ss_cold. The tables' 32/8 um device was not run through the benches, because its 0.85 pF of gate on each folding node read 53 to 60 degrees of phase margin in an `.ac` deck of the loop probe at an operating point with no input.

### Second stage, calculated from the tables

The two-stage candidate (a folded cascode, a class-A stage per side and Miller compensation) is not run. Its first-stage output must sit at the second stage's gate level. From the tables, with 0.4 uA in a 4/1 um device, an nfet stage needs its gate at 0.345 V (ff_hot) to 0.520 V (ss_cold), and a pfet stage at 0.484 V (sf_cold) to 1.090 V (fs_hot) at 1.2 V, so only the nfet stage fits one design. Under 0.345 V at ff_hot, a sink of 0.65 uA in 2/8 um has 0.18 V of overdrive, and with 4 U_T it alone needs 0.32 V, so the first stage's sinks and NMOS cascodes would run near weak inversion (gm/ID 10 to 14), where they are noisier than the pair. A first stage without the fold (the pair into nfet loads) has the headroom, but about 25 dB of gain, and with about 30 dB from the second stage the loop gain is near 55 dB. The current fits: 1.1 uA of tail, 2 x 0.1 uA of branches, 2 x 0.4 uA of second stage (g_m2 of at least 8 uS for 60 degrees into 1.2 pF with a 2 pF compensation capacitor at fs_hot), 0.2 uA of bias and about 0.05 uA of references, 2.35 uA in all. Running it needs a first-stage common-mode loop (finding 25) that the loop and noise benches' DC paths can hold, and the reset of the first-stage outputs (finding 24); neither is built, so the candidate stands on `signoff/pending`.

## Check against ngspice

`tests/test_sizing.py` runs `ota` open-loop at tt, 1.8 V and 27 C with 1 pF per output. The bench adds a common-mode servo on `cmfb`, not part of the block, so that the open loop has a DC point. The test runs it on the adopted and on the unboosted description. On the adopted design it reads 87.7 dB of A_0 against the sizer's 84.9 dB at the centre of the swing, a listed miss (`odelta:miss:open_loop_a0_degenerated`, cause in the sized design above; run of 2026-12-26). With the PMOS cascodes at 4 um it read 85.8 dB against 83.6 dB, 1.47 MHz of unity-gain frequency against 1.54 MHz and 14.0 fF of input capacitance against 13.8 fF; on the unboosted description it reads 69.5 dB against 68.9 dB and 1.45 MHz against 1.63 MHz (runs of 2026-12-25). The tail, load and sink currents agree within 10 % on both. The boosted design before it read 87.5 dB against the sizer's 87.1 dB.

The transient benches of the whole TIA, and how their gain, codes, nonlinearity and current compare with these predictions, are in the note on the benches.
