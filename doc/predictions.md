# The tool against ngspice

`odelta predict tests/cases/points.toml` sizes ten points, each at one corner of its own, and runs each sized schematic through the project's benches at that corner. Gain comes from the gain bench and current from the current bench, each deck with the point's period, an input current that swings the outputs as at 138 dB, and the point's gain target for the trim search. Noise comes from the noise bench's folded `.noise` with the reset charge, and at `spec_tt` also from its 256-period transient. The sensor's capacitance sits from each input to `vss` inside the simulated `tia`, so that every deck of every bench sees it. A point lands when its predicted gain (in ohms), current and noise each lie within 20 % of the simulation. The check passes when at least eight of ten land and no point fails to size or to simulate. It prints a table and exits non-zero otherwise. Each point runs in its own folder, its benches one after another with one ngspice thread each, and the points run side by side on the cores.

The points, with why each is there, are in `tests/cases/points.toml`. Together they span C_F from 0.25 to 1 pF, periods of 1, 1.5, 2 and 4 us, sensors up to 1.2 times C_F (four points at 0.5 or more), 1.2 to 1.8 V, -40 to 125 C with 85 C characterised on demand, the five processes and two budgets.

## Results

From `odelta predict tests/cases/points.toml --no-transient`, run of 2026-12-25 on the tree that adds the check, prediction against simulation:

| Point | Gain (Mohm) | Ratio | Current (uA) | Ratio | Noise (fA/rtHz) | Ratio | Landed |
|---|---|---|---|---|---|---|---|
| spec_tt | 7.970 / 7.972 | 1.00 | 2.289 / 2.401 | 0.95 | 52.04 / 50.23 | 1.04 | yes |
| spec_fs_hot | 7.867 / 7.727 | 1.02 | 2.319 / 2.413 | 0.96 | 64.39 / 64.31 | 1.00 | yes |
| small_cf_sensor | | | | | | | no, the gain deck failed |
| large_cf_cold | 4.048 / 3.983 | 1.02 | 2.090 / 2.201 | 0.95 | 99.54 / 91.39 | 1.09 | yes |
| short_period | 3.965 / 3.864 | 1.03 | 2.313 / 2.496 | 0.93 | 81.30 / 76.39 | 1.06 | yes |
| long_period_85c | 15.87 / 15.85 | 1.00 | 2.313 / 2.456 | 0.94 | 48.89 / 47.81 | 1.02 | yes |
| sensor_sf_cold | 8.122 / 8.100 | 1.00 | 2.056 / 2.182 | 0.94 | 77.08 / 72.12 | 1.07 | yes |
| budget_hot | 7.795 / 6.612 | 1.18 | 1.451 / 1.678 | 0.86 | 60.90 / 69.25 | 0.88 | yes |
| mid_cf_ff_hot | 5.191 / 5.106 | 1.02 | 2.278 / 2.388 | 0.95 | 110.6 / 106.6 | 1.04 | yes |
| budget_ss_low | | | | | | | no, the noise bench failed |

Eight of ten land, and the check fails, because two points fail to simulate:

- `small_cf_sensor` (0.25 pF with a 0.15 pF sensor at 1.5 V): in the gain deck's trim search at code 10 a time step leaves the degenerated sinks' source at 5.9e8 V, where the body of the kit's `res_xhigh_po` reads a large negative resistance and carries almost no current. The run ends with both outputs near 1.1 V, where the differential output has the wrong sign and the deck cannot take its logarithm. Codes 8, 9, 12 and 16 read 143.8 to 144.1 dB against the target of 144.04 dB. This is the false state that the decks' 1e15 ohm shunt cured in two mismatch samples (note on the benches). With the shunt at 1e12 ohm the point lands, at 1.00, 0.95 and 1.08 of the bench, but the current deck of `large_cf_cold` then lands in the same state, with the sinks' source at 1.9e8 V (`odelta predict` run of 2026-12-25 with the decks so edited). The shunt stays at 1e15 ohm, and the false state is not cured. At 1e12 ohm the decks' figures at the eight corners moved by at most 0.001 dB of gain, 0.0004 uA and 0.003 % against no shunt.
- `budget_ss_low` (a 1.2 uA budget, 0.35 pF, a 1.5 us period at ss and 1.2 V): the noise bench's operating point lies 15.9 mV from its transient state, past its own 10 mV limit. The gain deck of the same run read 133.66 dB against the sizer's 138.61 dB (a ratio of 1.77 in ohms) and the current deck 1.070 uA against 1.001 uA, so the point would not have landed either. The sizer scaled its split to 0.35 of the specification's, which leaves the pair 3.7 uS, planned one fixed C_F unit with a 1 fF LSB, and put the lag at 1.01 us of the 1.49 us integration, 68 %; the gain deck's search stops at code 0 there. In an earlier run of the same point the current deck's CMFB check failed instead, with a drift of 7.15 mV against 5 mV. Not looked into further.

Both are listed on `signoff/pending`. `budget_hot` lands closest to the edge: the sizer's gain is 18 % over and its current 14 % under. The sizer scaled that split to 0.55 of the specification's, with 0.1 more of it in the tail; why its gain reads high there was not looked into.

Without the sensor in the simulated netlist, an earlier run of the same points read the sensor points' noise 28 % to 82 % under the prediction, and only four landed. The sensor's capacitance is part of the point, so the benches carry it.

At `spec_tt` the 256-period transient of the noise bench reads 45.90 +/- 4.31 fA/rtHz against its `.noise` figure of 50.23, within its three standard errors (run of 2026-12-25 with the transient).

## The dropped C_IN fault

`tests/faults/dropped_cin.patch` leaves C_IN out of the input node of the capacitive noise equation. C_IN there is the capacitance that the input brings, the pair's gates and the sensor. Sign-off plants it and runs the check's short form on five points: the four sensor points that land and `spec_tt`. Four of five must land. With the fault, the short form read 2 of 5. `large_cf_cold` read 0.84, `long_period_85c` 0.75, `sensor_sf_cold` 0.70 and `mid_cf_ff_hot` 0.80 of the simulated noise, and the fault is caught. On the clean copy all five land (`signoff run signoff/tia.toml --only faults` of 2026-12-25 on the tree that adds the check).
