# Transient benches of the TIA

Four ngspice decks and two scripts under `benches/` hold the whole `tia` to the gain, nonlinearity, current, loop-gain, phase-margin and noise rows of the specification and to the reset goal. Each instantiates `tia` as `xdut`, feeds it from `{vdd}`, loads each output with 1 pF and drives each input from an ideal current source. Sign-off supplies the models, the corner's temperature and the mismatch seed, and runs the same benches on the schematic now and on the extracted TIA once it is laid out.

| Deck | Prints | Row or goal |
|---|---|---|
| `gain.sp` | `gain_db`, `trim_code`, `repeat_uv`, the two period outputs | gain, gain_mismatch |
| `linearity.sp` | `inl_pct`, `trim_code`, the end-point gain and full scale | nonlinearity, nonlinearity_mismatch |
| `current.sp` | `idd_ua`, and the supply part alone | current |
| `reset.sp` | `residue_pct`, its output and input parts, the swing before the reset | goal on `reset_residue` |
| `loop.py` | `dc_db`, `pm_deg`, the unity-gain frequency, the common-mode loop's margin, the operating point | loop_gain, phase_margin |
| `noise.py` | `in_10k_fa`, its amplifier and reset parts, the fitted input noise, C_F and the input node (notes in the noise note) | noise, noise_stretch |

Every deck also prints the control node's steady state (`cmfb_mv`), how fast it settles (`cmfb_rho`) and, in the gain deck, how far it moved in the measured periods (`cmfb_drift_mv`).

## Stimulus

| Source | Level | Timing in each 2 us period |
|---|---|---|
| rst | 0 to 1.8 V | high for 10 ns from the start, edges 0.1 ns |
| rst_b | 1.8 V minus rst | |
| phi1 | 0 to 1.8 V | 2 ns to 8 ns, inside the reset |
| phi2 | 0 to 1.8 V | 12 ns to 1998 ns, inside the integration |
| trim[4:0] | 0 or 1.8 V | static, set by the control section |
| vcmi, vcmo | 0.35 V, 0.6 V | |
| ibias | 80 nA into the pin | from ground, so the supply current excludes it |
| inp, inn | ideal current into `inp` and out of `inn` | changed 5 ns into a reset |

The output of a period is `v(outp) - v(outn)` as `rst` begins to rise at its end. Transients run with a 10 ns step. At tt a 2 ns step moved the gain by less than 0.0001 dB and `repeat_uv` by 0.6 uV (probe of 2026-12-25, not kept). A 100 ns power-up precedes the first period, with `rst` high and the control node `cmfb` held by a bench switch. The switch opens 20 ns before the first period.

## Common-mode feedback state

The SC-CMFB has no DC path, so a transient starts with `cmfb` wherever it is put, and it then takes several periods to settle. An earlier version of the decks released it at the bias reference `v(ibias)`. The output common mode then crept up over the nine periods of the linearity deck, by 11 mV at tt and 32 mV at ss_hot, and the nonlinearity at fs_hot read 0.49 %, most of it from that drift (sign-off run of 2026-12-25, before the change).

Every deck now estimates the steady state first. From `v(ibias)`, it runs two periods with no input and reads `cmfb` at three period starts (11 ns into each period, after `phi1` and before `phi2`). Aitken's extrapolation of the three values gives the fixed point, and each later run is released there. The settling ratio per period (`cmfb_rho`) lies between -0.89 and 0.73 over the corners. In the measured periods of the gain deck `cmfb` still moves by 0.3 mV to 4.6 mV, because the step depends on the signal. The estimate is redone at 27 C for the trim search and at the corner's temperature before the measurement.

## Trim search

The gain and linearity decks choose the trim code as a die would be trimmed: at 27 C, at the corner's process, supply and cap setting. The search runs periods at +I and -I (40 nA) and takes the gain from the two outputs. It finds the largest code whose gain reaches 138.02 dB bit by bit, then takes the nearer of that code and the next one. This costs at most seven runs of two periods. The code is set through `alter` on the trim sources and the temperature through `option temp`, so no `reset` is needed and a mismatch sample keeps its devices through the search. The corner's own temperature is read once at the start, from a B-source that returns `temper`. The search text is the same in both decks, and a test compares them.

## Measurements

- Gain: periods at 0, +I, +I, -I, -I with I = 40 nA (about 0.32 V of differential output). `gain_db` is the slope between the second +I and the second -I outputs. `repeat_uv` is the second +I output less the first.
- Nonlinearity: nine periods at 4, -3, 2, -1, 0, 1, -2, 3 and -4 quarters of 50.2 nA, the current whose ideal output at 138.02 dB is 0.4 V. `inl_pct` is the largest deviation from the line through the outputs at +4 and -4 quarters, in percent of 0.8 V.
- Current: trim code 16, a period at +40 nA after a period at zero, averaged from the rise of its reset to the rise of the next. `idd_ua` is that supply current plus the 80 nA into `ibias`.
- Reset: trim code 31, the largest C_F, with the current that swings each output by 0.2 V on its nominal 624 fF. The residue of `outp`, `outn` (against `vcmo`) and `inp`, `inn` (against `vcmi`) is read 9.9 ns after each reset begins, as `rst` starts to fall, after a period at +I and after one at -I. `residue_pct` is the largest of the eight, in percent of 0.2 V.

## Loop probe

`loop.py` is run by sign-off once per corner with the corner's header and netlist. It first runs the gain deck's control section up to its measurement (the 27 C trim search, then the CMFB steady state at the corner's temperature) and two periods with no input, and reads `outp`, `outn`, `inp`, `inn` and `cmfb` at the end of the second integration. It then edits the netlist so that the amplifier's outputs inside `tia` move to two new nets, and runs a second deck in the integration phase (`rst` low, `phi2` high) at the same code.

| Element | Where | Purpose |
|---|---|---|
| series source, AC 1 in the voltage runs | from each amplifier output to its load side | Tian probe, voltage injection |
| current source, AC 1 in the current runs | into each amplifier output | Tian probe, current injection |
| 0.25 V source and 1e15 H in series | across each C_F | DC-only path: the output sits `vcmo - vcmi` above the input node |
| B-source and 1e18 H | into `cmfb` | DC-only servo: the output common mode goes to its value at the end of integration |
| `.nodeset` | the five nodes above | at their transient values |

The DC-only paths are inductors, not the very large resistors of the plan. The open switches on the input and control nodes have an off resistance near 1 Gohm at ff_hot (the sizer's 26 pA of leakage over U_T), and a resistor that outweighed them would put its pole at hundreds of hertz with the nodes' capacitance. An inductor is a short at DC and resonates with C_F near 7 mHz and with the control node near 0.2 mHz, below the sweep's 0.1 Hz. Without the `.nodeset`, ss_cold and sf_cold settled at an operating point with the control node at -0.83 V (probe of 2026-12-25).

The differential runs inject in antiphase and the common-mode runs in phase. From each pair of runs the script forms T_v = -v_a/v_b and T_i = -i_driver/i_load on difference or sum quantities and combines them as Middlebrook's double injection, T = (T_v T_i - 1)/(T_v + T_i + 2), which is exact for one injection point. The phase margin is taken at every downward unity crossing and the least is kept; a response that never falls through unity fails the run.

The loop gain's low-frequency value is read as the top of the plateau between 1 Hz and 10 kHz (`dc_db`, at `dc_hz`). Below it the open switches' leakage lets the feedback fall away, and with boosting the amplifier's dominant pole, the unity-gain frequency over the plateau, lies near 60 Hz at tt and 140 Hz at fs_hot, so the two corners overlap and no single frequency lies on a flat plateau. The top reads the plateau low, never high: at tt it is 86.0 dB, where the voltage-injection ratio, which leaves out the load capacitance, reads 87.0 dB. On the unboosted design the plateau was flat from 30 Hz to 100 Hz and the figure was read at 100 Hz.

The run fails when any output or input node of the operating point lies more than 10 mV from the transient state, or when any amplifier transistor has |V_DS| below its |V_DSAT| as ngspice reports it. Both are printed at every corner.

## Results on the schematic

From `signoff run signoff/tia.toml` of 2026-12-25 on this tree (the boosted design). The sizer's predictions are from `odelta size specs/tia.toml` of the same day.

| Row | Limit | tt | tt_low | ss_cold | ff_hot | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 137 to 139 | 137.99 | 138.01 | 137.77 | 137.87 | 137.89 | 137.83 | 137.76 | 137.87 |
| sizer | | 138.00 | 138.03 | 137.88 | 137.90 | 137.90 | 137.93 | 137.88 | 137.94 |
| trim code | | 12 | 11 | 0 | 30 | 30 | 0 | 0 | 29 |
| sizer | | 13 | 12 | 0 | 31 | 31 | 0 | 0 | 30 |
| nonlinearity (%) | at most 0.5 | 0.050 | 0.062 | 0.067 | 0.070 | 0.067 | 0.049 | 0.072 | 0.136 |
| sizer | | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| current (uA) | at most 2.5 | 2.444 | 2.295 | 2.196 | 2.382 | 2.324 | 2.457 | 2.185 | 2.421 |
| sizer | | 2.44 | 2.31 | 2.24 | 2.37 | 2.32 | 2.47 | 2.23 | 2.41 |
| loop gain (dB) | at least 70 | 86.02 | 83.22 | 83.70 | 79.34 | 83.33 | 85.36 | 83.08 | 75.46 |
| sizer, at the swing ends | | 85.32 | 72.13 | 76.71 | 62.74 | 66.04 | 85.13 | 76.92 | 60.33 |
| phase margin (deg) | at least 60 | 84.5 | 83.7 | 84.3 | 80.4 | 83.5 | 84.3 | 83.0 | 76.5 |
| sizer | | 86.8 | 86.7 | 86.4 | 86.9 | 86.7 | 86.7 | 86.5 | 86.9 |
| unity gain (MHz) | | 1.17 | 1.09 | 1.15 | 0.96 | 1.02 | 1.25 | 1.13 | 0.83 |
| common-mode margin (deg) | | 80.7 | 78.1 | 77.6 | 78.5 | 80.4 | 78.7 | 75.3 | 81.0 |
| operating point error (mV) | at most 10 | 0.45 | 0.45 | 0.32 | 0.54 | 0.74 | 0.44 | 0.46 | 0.62 |
| least saturation margin (mV) | above 0 | 75.2 | 66.7 | 71.8 | 62.4 | 80.9 | 65.2 | 55.6 | 15.3 |
| reset residue (%) | at most 0.1 | 0.023 | 0.024 | 0.019 | 0.030 | 0.040 | 0.016 | 0.017 | 0.033 |
| noise (fA/rtHz) | at most 50 | 59.6 | 61.4 | 52.9 | 85.6 | 72.8 | 52.2 | 54.8 | 131.0 |
| sizer, boosters left out | | 56.41 | 56.35 | 49.93 | 66.81 | 66.26 | 50.00 | 49.84 | 66.81 |
| noise, 256-period transient | | 61.0 | 55.2 | 49.0 | 76.4 | 68.3 | 50.3 | 50.9 | 114.2 |
| repeat (uV) | | 1 | -3 | 93 | -78 | -2 | -6 | -14 | 86 |

Under mismatch at tt, the 20 samples of the gain read 137.98 dB to 138.05 dB, with codes 11 and 12, and the 10 samples of the nonlinearity read 0.043 % to 0.072 %. Every row that these benches measure holds on the schematic at every corner except noise, which misses at all eight (see the noise note).

Notes on these figures:

- The cap-high corners (ss_cold, ff_cold, sf_cold) stop at code 0 and read 137.76 dB to 137.83 dB. Code 0 is already more C_F than they need at 27 C, so they cannot reach 138.02 dB. The row still holds with 0.76 dB to spare, inside the 138 +/- 0.7 dB that needs no re-centring of the bank.
- The lag behind the ideal ramp, from the gain and the sizer's C_F at the chosen code, is 161 ns to 213 ns (8 % to 11 % of T). The sizer's formula gives 141 ns to 186 ns, so its codes run one step high. Its gain agrees within 0.12 dB at every corner.
- The sizer's nonlinearity counts only the change of A_0 over the swing and reads 0.00 %. The decks read 0.049 % to 0.136 %, worst at fs_hot.
- The sizer holds the loop gain at the ends of the swing, where the sinks and the PMOS cascodes leave saturation at 125 C, so it reads 60 dB to 66 dB at the hot corners. The probe measures at the operating point with no input.
- The least saturation margin of the probe's operating point, 15.3 mV at fs_hot, belongs to the boosters' reference-side pfet.
- The reset leaves at most 0.040 % (ss_hot). What differs between two +I periods (`repeat_uv`) is at most 93 uV (ss_cold, 0.03 % of the output).

Before gain boosting, the same run read 137.70 dB to 138.02 dB of gain, 0.066 % to 0.287 % of nonlinearity, 2.114 uA to 2.358 uA, 59.9 dB to 69.0 dB of loop gain and 85.7 to 86.7 degrees of phase margin.

## Run time

A whole `signoff run signoff/tia.toml` took 5 min 4 s on the eight cores of this machine with the noise bench and its fault (183 s in the spec check, 121 s in the faults check; run of 2026-12-25). An earlier run of the same day, before the fault and before the noise sources moved from `trnoise` to `trrandom`, took 11 min 4 s on two cores (`taskset -c 0,1`), 663 s of it in the spec check; the final tree was not timed on two cores. Before the loop and noise benches, the run took 48 s on eight cores.

## Tests

`tests/test_benches.py` runs each deck on a stand-in `tia` made of ideal elements: an integrator with a switched C_F = C_0 + code x 4 fF, an output stage with chosen square and cube terms, and an optional supply current, output resistance or relaxing control node. It also runs the gain and current decks on the sized schematic at tt against the sizer.

| Case | Expected |
|---|---|
| gain on C_0 = 400 fF | the nearest code as the test computes it, and 2T/C_F within 0.05 dB |
| target 0.3 and 0.7 of a step past code 20 | codes 20 and 21 |
| target beyond either end of the range | codes 31 and 0 |
| input sense swapped, a run too short for its measures, a stand-in with the wrong ports | the run fails |
| control node relaxing to 0.5 V by exp(-1) a period | `cmfb_mv` 500 mV within 1 mV |
| square 0.05, cube +0.5 and -0.5 (V^-1, V^-2) | the hand-calculated deviation within 5 %, with its largest point on either side of zero |
| 1.5 uA drawn from `vdd` | 1.58 uA within 1 % |
| 2.5 kohm in series with `outp`, then with `outn` | the exp(-9.85 ns / 2.5 ns) residue within 2 % |
| sized schematic at tt | gain within 10 % of 2(T - tau)/C_F at the same code, current within 10 % of the sizer's |

`tests/test_loop_bench.py` checks the probe's script.

| Case | Expected |
|---|---|
| two runs made from a loop with known driver, load and transconductance, differential and common | T = -k/(Y_a + Y_b) at every point, and the margin at its crossing |
| two falling unity crossings of 80 and 30 degrees, in both orders | 30 degrees, at the right crossing |
| two humps of unequal height, in both orders | the higher |
| a response that never falls through unity, above or below it | the script fails, naming why |
| a missing, garbled, short or unsorted `.ac` output; no environment; a netlist without `ota` | the script fails |
| sized schematic at tt, operating point | within 10 mV of the transient, every transistor saturated |
| sized schematic at tt, `dc_db` | within 2 dB of an open-loop `.ac` of `ota` times C_F/(C_F + C_IN + C_P) |
| sized schematic at tt, a second break at the amplifier's inputs | phase margin within 5 degrees, unity gain within 5 %, plateau within 0.5 dB |
