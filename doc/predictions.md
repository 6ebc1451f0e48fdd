# The tool against ngspice

`odelta predict tests/cases/points.toml` sizes ten points, each at one corner of its own, and runs each sized schematic through the project's benches at that corner. Gain comes from the gain bench and current from the current bench, each deck with the point's period, an input current that swings the outputs as at 138 dB, and the point's gain target for the trim search. Noise comes from the noise bench's folded `.noise` with the reset charge, and at `spec_tt` also from its 256-period transient. The sensor's capacitance sits from each input to `vss` inside the simulated `tia`, so that every deck of every bench sees it. A point lands when its predicted gain (in ohms), current and noise each lie within 20 % of the simulation. The check passes when at least eight of ten land and no point fails to size or to simulate. It prints a table and exits non-zero otherwise. Each point runs in its own folder, its benches one after another with one ngspice thread each, and the points run side by side on the cores.

The points, with why each is there, are in `tests/cases/points.toml`. Together they span C_F from 0.25 to 1 pF, periods of 1, 1.5, 2 and 4 us, sensors up to 1.2 times C_F (four points at 0.5 or more), 1.2 to 1.8 V, -40 to 125 C with 85 C characterised on demand, the five processes and two budgets.

## Results

From `odelta predict tests/cases/points.toml`, run of 2026-12-26 on 362f2ca, prediction against simulation:

| Point | Gain (Mohm) | Ratio | Current (uA) | Ratio | Noise (fA/rtHz) | Ratio | Landed |
|---|---|---|---|---|---|---|---|
| spec_tt | 7.970 / 7.971 | 1.00 | 2.288 / 2.399 | 0.95 | 52.00 / 50.18 | 1.04 | yes |
| spec_fs_hot | 7.867 / 7.725 | 1.02 | 2.320 / 2.412 | 0.96 | 64.34 / 64.25 | 1.00 | yes |
| small_cf_sensor | 15.93 / 15.96 | 1.00 | 2.238 / 2.344 | 0.95 | 43.57 / 40.47 | 1.08 | yes |
| large_cf_cold | 4.048 / 3.982 | 1.02 | 2.088 / 2.200 | 0.95 | 99.37 / 91.28 | 1.09 | yes |
| short_period | 3.965 / 3.861 | 1.03 | 2.312 / 2.495 | 0.93 | 81.23 / 76.36 | 1.06 | yes |
| long_period_85c | 15.87 / 15.85 | 1.00 | 2.313 / 2.455 | 0.94 | 48.87 / 47.78 | 1.02 | yes |
| sensor_sf_cold | 8.122 / 8.136 | 1.00 | 2.054 / 2.180 | 0.94 | 76.95 / 71.97 | 1.07 | yes |
| budget_hot | 7.795 / 6.586 | 1.18 | 1.452 / 1.679 | 0.86 | 60.89 / 69.48 | 0.88 | yes |
| mid_cf_ff_hot | 5.191 / 5.104 | 1.02 | 2.278 / 2.387 | 0.95 | 110.5 / 106.5 | 1.04 | yes |
| budget_ss_low | | | | | | | no, the noise bench failed |

Nine of ten land, and the check fails, because `budget_ss_low` (a 1.2 uA budget, 0.35 pF, a 1.5 us period at ss and 1.2 V) fails to simulate. The noise bench's operating point lies 15.8 mV from its transient state, past its own 10 mV limit. The gain deck of the same run read 133.63 dB against the sizer's 138.61 dB (a ratio of 1.77 in ohms) and the current deck 1.071 uA against 1.002 uA, so the point would not have landed either. The sizer scaled its split to 0.35 of the specification's, which leaves the pair 3.7 uS, planned one fixed C_F unit with a 1 fF LSB, and put the lag at 1.01 us of the 1.49 us integration, 68 %; the gain deck's search stops at code 0 there. In an earlier run of the same point the current deck's CMFB check failed instead, with a drift of 7.15 mV against 5 mV. Not looked into further.

`small_cf_sensor` (0.25 pF with a 0.15 pF sensor at 1.5 V) failed before in the gain deck's trim search, where a time step left the degenerated sinks' source at 5.9e8 V, in the false state of the kit resistor's body. The transient decks' nodeset of the amplifier's working point (note on the benches) takes it out of that state, and it lands.

The miss is listed on `signoff/pending`. `budget_hot` lands closest to the edge: the sizer's gain is 18 % over and its current 14 % under. The sizer scaled that split to 0.55 of the specification's, with 0.1 more of it in the tail; why its gain reads high there was not looked into.

Without the sensor in the simulated netlist, an earlier run of the same points read the sensor points' noise 28 % to 82 % under the prediction, and only four landed. The sensor's capacitance is part of the point, so the benches carry it.

At `spec_tt` the 256-period transient of the noise bench reads 45.86 +/- 4.31 fA/rtHz against its `.noise` figure of 50.18, within its three standard errors (the same run).

## The dropped C_IN fault

`tests/faults/dropped_cin.patch` leaves C_IN out of the input node of the capacitive noise equation. C_IN there is the capacitance that the input brings, the pair's gates and the sensor. Sign-off plants it and runs the check's short form on five points: the four sensor points that land and `spec_tt`. Four of five must land. With the fault, the short form read 2 of 5 in the sign-off run of 2026-12-26 on 362f2ca. `large_cf_cold` read 0.84, `long_period_85c` 0.76, `sensor_sf_cold` 0.70 and `mid_cf_ff_hot` 0.80 of the simulated noise, and the fault is caught. On the clean copy all five land (the `odelta predict` run above).
