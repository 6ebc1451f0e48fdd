# Transient benches of the TIA

Four ngspice decks and two scripts under `benches/` hold the whole `tia` to the gain, nonlinearity, current, loop-gain, phase-margin and noise rows of the specification and to the reset goal. Each instantiates `tia` as `xdut`, feeds it from `{vdd}`, loads each output with 1 pF and drives each input from an ideal current source. Sign-off supplies the models, the corner's temperature and the mismatch seed, and runs the same benches on the schematic now and on the extracted TIA once it is laid out.

| Deck | Prints | Row or goal |
|---|---|---|
| `gain.sp` | `gain_db`, `trim_code`, `repeat_uv`, the two period outputs | gain, gain_mismatch |
| `linearity.sp` | `inl_pct`, `trim_code`, the end-point gain, the span of the end points (`span_mv`) and the full-scale current (`fs_na`) | nonlinearity, nonlinearity_mismatch |
| `current.sp` | `idd_ua`, and its parts from the supply (`ivdd_ua`), `vcmo` (`ivcmo_ua`) and `vcmi` (`ivcmi_ua`) | current |
| `reset.sp` | `residue_pct`, its output and input parts, the swing before the reset | goal on `reset_residue` |
| `loop.py` | `dc_db`, `pm_deg` and the least saturation margin, each the least of the runs from the zero and the two full-scale states; each run's loop gain, margins, unity-gain frequency, common-mode margin and operating point | loop_gain, phase_margin |
| `noise.py` | `in_10k_fa`, its amplifier and reset parts, the fitted input noise, C_F and the input node (notes in the noise note) | noise, noise_stretch |

Every deck also prints the control node's steady state (`cmfb_mv`), how fast it settles (`cmfb_rho`), the step from which that was read (`cmfb_step_uv`) and how far the node moved in the measured periods (`cmfb_drift_mv`).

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

Every transient deck of the TIA (gain, linearity, current and reset, and through them the state decks of the loop and noise benches) sets `.option rshunt=1e15`. It puts 1e15 ohm from each node to ground, which is 0.35 fA on each input node at `vcmi`. In the first sign-off run of the degenerated folded cascode (on 288ea11), one mismatch sample of the gain deck (tt, seed 14) and one of the linearity deck (seed 10) left the source node of the degenerated sinks at 5.6e8 V to 6.3e8 V. There the body of the kit's `res_xhigh_po` reads a large negative resistance and carries almost no current, and both decks failed. With the shunt every sample converges. Against signoff sim runs of the same netlist without it, the figures moved by at most 0.0004 dB of gain, 0.0016 % of nonlinearity, 0.0022 fA/rtHz of noise and 0.0001 dB of loop gain. The shunt alone does not cure the false state. At the `small_cf_sensor` point of the tool against ngspice the gain deck still landed in it, and with 1e12 ohm that point passed but a current deck at another point landed in it instead (`odelta predict` runs of 2026-12-25). Each of these decks therefore also gives Newton a start near the working point for the sinks' sources (40 mV), the folding nodes (0.22 V), the tail (0.8 V) and the boosters' outputs (0.9 V) in a `.nodeset`. With the PMOS cascodes at 8 um, four of the 30 mismatch runs at tt found the sinks' sources in the false state without it, and one of them stayed there through the transient, which then read a CMFB drift of -91 mV; with the nodeset all four read like the other samples. With the sources alone in the nodeset that run still failed. An `.ic` of the sources cured all four too, but it moves the state from which the transient starts, and the linearity deck's CMFB drift then read -2.30 mV at ss_cold and -1.48 mV at ff_cold against 1.4 mV. A nodeset only guides Newton, and at ss_cold and ff_cold the deck reads the same with it as without (ngspice runs of 2026-12-26). With it `small_cf_sensor` lands (note on predictions). The nodeset names the schematic's nets; on a netlist without them ngspice warns and goes on without it.

## Common-mode feedback state

The SC-CMFB has no DC path, so a transient starts with `cmfb` wherever it is put, and it then takes several periods to settle. An earlier version of the decks released it at the bias reference `v(ibias)`. The output common mode then crept up over the nine periods of the linearity deck, by 11 mV at tt and 32 mV at ss_hot, and the nonlinearity at fs_hot read 0.49 %, most of it from that drift (sign-off run of 2026-12-25, before the change).

Every deck therefore estimates the steady state first and releases each later run there. From `v(ibias)` it runs eight periods with no input and reads `cmfb` at the starts of periods 2, 5 and 8 (11 ns into each, after `phi1` and before `phi2`). Aitken's extrapolation of the three values gives the steady state, and `cmfb_rho`, the ratio of one period, is the cube root of the ratio of the two steps. The estimate is redone at 27 C for the trim search and at the corner's temperature before the measurement.

The first period after the release moves the node by a different amount from the rest, so it is left out. The previous estimate read the starts of periods 0, 1 and 2. It gave 1.60 at ff_cold, and -2.17 to 1.94 over 20 mismatch samples there (signoff sim of 2026-12-25 on the previous decks), and at tt it released the node 4.4 mV from its steady state. Runs of 30 and 40 periods from `v(ibias)` show why (ngspice runs of the gain deck's netlist at the chosen codes, 2026-12-25). At tt the first two steps were -2.09 mV and -0.80 mV, and from period 2 on each step was 0.84 to 0.88 of the one before, until the steps fell below 20 uV. At ff_cold the first two steps were -0.09 mV and -0.14 mV, which gave the ratio of 1.60, and from period 2 on the ratio was again 0.77 to 0.88, so the node settled 1.0 mV below its start. ff_hot and fs_hot behave in the same way. The loop settles by about 0.86 a period at every corner, not between -0.89 and 0.73 as this note read before.

With the present estimate, `cmfb_rho` reads 0.851 to 0.888 in the four decks at the eight corners, and 0.859 to 0.874 over the 20 gain samples at tt (sign-off run of 2026-12-26 on 362f2ca).

Each deck checks the start after every estimate and the node after the measurement. A failed check reads a vector that does not exist, which is an ngspice error, so sign-off voids the run. Each check reads its inputs first, because ngspice skips an `if` on a missing vector without an error.

| Check | The run fails when |
|---|---|
| ratio | `cmfb_rho` lies outside -0.95 to 0.95 |
| step | `cmfb_step_uv`, the move from period 2 to period 5, is below 10 uV, twice the scatter of one reading, so the ratio is undecided |
| drift | `cmfb_drift_mv`, the move from the release to the start of the period after the last measured one, exceeds the deck's limit |

Each drift limit holds the error that the drift causes in the deck's own figure to a fiftieth of its row or goal. The errors were measured by releasing the node 5 mV and 15 mV above and below its steady state (ngspice runs of the decks of 2026-12-25). The nonlinearity suffers more from a start above the steady state than from one below. The drifts in the last column are from the sign-off run of 2026-12-26 on 362f2ca.

| Deck | Error measured | Limit | Drift over the eight corners |
|---|---|---|---|
| gain | 0.021 dB for 9.0 mV at fs_hot | 10 mV, the largest drift that the runs covered | -1.67 mV to 0.60 mV |
| linearity | 0.031 % for 4.3 mV at fs_hot | 1.4 mV | -1.19 mV to 0.12 mV |
| current | 58 nA for 6.0 mV at tt | 5 mV | -1.75 mV to 1.17 mV |
| reset | 0.0058 % for 9.8 mV at ss_cold | 3 mV | -1.99 mV to -0.05 mV |

The drift is largest at ss_cold in every deck. Before this estimate the gain deck's node moved by 0.3 mV to 4.6 mV in the measured periods, which this note put down to the signal. Most of it was the start.

## Trim search

The gain and linearity decks choose the trim code as a die would be trimmed: at 27 C, at the corner's process, supply and cap setting. The search runs periods at +I and -I (40 nA) and takes the gain from the two outputs. It finds the largest code whose gain reaches 138.02 dB bit by bit, then takes the nearer of that code and the next one. This costs at most seven runs of two periods. The code is set through `alter` on the trim sources and the temperature through `option temp`, so no `reset` is needed and a mismatch sample keeps its devices through the search. The corner's own temperature is read once at the start, from a B-source that returns `temper`. The search text is the same in both decks, and a test compares them.

## Measurements

- Gain: periods at 0, +I, +I, -I, -I with I = 40 nA (about 0.32 V of differential output). `gain_db` is the slope between the second +I and the second -I outputs. `repeat_uv` is the second +I output less the first.
- Nonlinearity: nine periods at 4, -3, 2, -1, 0, 1, -2, 3 and -4 quarters of the full-scale current. The full scale is set at the chosen code and the corner's temperature by two short runs of a period at +4 quarters and one at -4 quarters. The first runs at 50.2 nA, the current whose ideal output at 138.02 dB is 0.4 V, and the second at the current that the first gives, because one linear step falls short on a curved transfer. Both aim at 802 mV between the end points, since the nine periods read them up to 0.03 % closer together (ff_hot). `span_mv` is the span that the nine periods give, and a run whose span is below 800 mV fails. `inl_pct` is the largest deviation from the line through the outputs at +4 and -4 quarters, in percent of 0.8 V.
- Current: trim code 16, a period at +40 nA after a period at zero, averaged from the rise of its reset to the rise of the next. `idd_ua` is that supply current plus the 80 nA into `ibias` plus the average currents that `vcmo` and `vcmi` deliver, each counted by its size. A reference that sinks current on average needs a buffer that sinks as much, so its current costs the supply too. `vcm_end_mv` is the outputs' common mode against `vcmo` as the averaged period's reset begins.
- Reset: trim code 31, the largest C_F, with the current that swings each output by 0.2 V on its nominal 624 fF. The residue of `outp`, `outn` (against `vcmo`) and `inp`, `inn` (against `vcmi`) is read 9.9 ns after each reset begins, as `rst` starts to fall, after a period at +I and after one at -I. `residue_pct` is the largest of the eight, in percent of 0.2 V.

## Reference currents

At each reset `vcmo` returns both outputs from their common mode at the end of integration to its own level. The outputs end below `vcmo` at every corner, so `vcmo` sources current. Per side the reset charges the load C_L, C_F in series with the input node's C_IN + C_P (which follows the output in common mode through C_F), and C_C. The control node follows each output through C_C by a part, so counting C_C whole reads a little high. C_S takes no net charge in the steady state, because it leaves `phi1` at `vcmo - v(ibias)` and, with `cmfb` settled, comes back from `phi2` with the same voltage. At tt, code 16, on the design with 30 fF on the boosters (bench figures from signoff sim of 2026-12-25):

| Quantity | Value |
|---|---|
| C_L | 1 pF |
| C_F, nominal | 474.2 fF |
| C_IN + C_P, the sizer's | 52.9 fF |
| C_F in series with C_IN + C_P | 47.6 fF |
| C_C | 100 fF |
| each side | 1.148 pF |
| common mode before the reset (`vcm_end_mv`) | -27.68 mV |
| charge a reset, both sides | 63.5 fC |
| average over the 2 us period | 31.8 nA |
| `ivcmo_ua` | 30.9 nA |

The bench reads 2.8 % below the hand figure. `vcmi` sinks 0.22 nA. A test runs the current deck at tt and holds `ivcmo_ua` within 10 % of the same calculation.

Over the eight corners `vcmo` delivers 2.9 nA (ff_cold) to 36.9 nA (ss_hot), and 15.6 nA at tt, where the outputs end 14.6 mV below it (sign-off run of 2026-12-26 on 362f2ca). The current row reads at most 2.413 uA (fs_hot), 87 nA under the limit, and 2.400 uA at tt. The slow boosted design drew 22.3 nA to 48.7 nA from `vcmo`, and 31.9 nA at tt, in its sign-off run, and the design with 30 fF on the boosters 21.6 nA to 47.0 nA, and 30.9 nA at tt (signoff sim of 2026-12-25). On the latter, with the previous start, which released the control node 4.4 mV above its steady state at tt, the review of the sized TIA read 43.6 nA there (design review, finding 19). Released 5 mV above, the present deck reads 45.3 nA on that design (ngspice run of 2026-12-25), so the difference is the start.

## Loop probe

`loop.py` is run by sign-off once per corner with the corner's header and netlist. It first replaces the schematic `cf_bank` in the netlist with the drawn bank as sign-off extracts it (`build/extracted/cf_bank.spice`, which `make layout` writes with `signoff extract signoff/tia.toml cf_bank`). It refuses to run without that file or when its ports differ. Every deck of the script also hangs the specification's wiring capacitance (`c_wiring` of `specs/tia.toml`, 10 fF) from each input node to ground. Its first deck runs the gain deck's control section up to its measurement (the 27 C trim search, then the CMFB steady state at the corner's temperature) and then two transients at the chosen code:

- the gain deck's periods at 0, +I, +I, -I and -I with I = 40 nA, which give the gain at the code;
- one run of 100 periods with no input, then three periods at +full scale and three at -full scale, with the current scaled from that gain so that a full-scale period ends at 0.4 V of differential output (each output 0.2 V from the common mode). It is read at the end of periods 100, 103 and 106, the last of each group.

Each reading takes `outp`, `outn`, `inp`, `inn`, `cmfb` and every other net of the amplifier (its own nets, and `ga` and `gb` of `tia`), and the three readings are the probe's states `zero`, `pos` and `neg`. The 100 periods bring the loop to its periodic steady state, from which the CMFB start of the gain deck, an extrapolation over three readings, can lie a little apart. At ff_hot a run of 300 periods ended with the outputs' common mode where the 100-period run did, at 0.58167 V (ngspice runs of the state deck of 8db20b4, 2026-12-26). `settle_uv` is how far that common mode moved over the ten periods before the `zero` reading. The script then edits the netlist so that the amplifier's outputs inside `tia` move to two new nets, and from each state it runs a deck in the integration phase (`rst` low, `phi2` high) at the same code.

| Element | Where | Purpose |
|---|---|---|
| series source, AC 1 in the voltage runs | from each amplifier output to its load side | Tian probe, voltage injection |
| current source, AC 1 in the current runs | into each amplifier output | Tian probe, current injection |
| source and 1e15 H in series | across each C_F | DC-only path: the output sits at its transient value above the inputs' common mode |
| B-source and 1e18 H | into `cmfb` | DC-only servo: the output common mode goes to its transient value |
| `.nodeset` | the five nodes above and the amplifier's other nets | outputs, `cmfb` and the other nets at their transient values, both inputs at their common mode |
| 10 fF | from each input node to ground | the specification's wiring, as in the state deck |

The DC-only paths are inductors, not the very large resistors of the plan. The open switches on the input and control nodes have an off resistance near 1 Gohm at ff_hot (the sizer's 26 pA of leakage over U_T), and a resistor that outweighed them would put its pole at hundreds of hertz with the nodes' capacitance. An inductor is a short at DC and resonates with C_F near 7 mHz and with the control node near 0.2 mHz, below the sweep's 0.1 Hz. Without the `.nodeset`, ss_cold and sf_cold settled at an operating point with the control node at -0.83 V (probe of 2026-12-25).

The nodeset used to hold the five nodes alone, which failed on the amplifier study's candidates with `res_xhigh_po_0p35` units in the sinks and the bias. In the `pos` run of degenerated_kit at tt the first Newton solve ran out of its 1000 iterations, and gmin stepping then settled with both outputs at 1.8 V, `cmfb` at 12.8 V and `vref` at -0.03 V. The two nets between the three series units under the replica sink stood at +1.4e15 V and -1.4e15 V there. The kit draws each unit's body as a resistance that falls with the voltage across it, reaches zero at a few hundred volts (468 V for a 46.55 um unit) and turns negative beyond, where its current levels off near 1.2 mA. A net between series units has nothing else on it, so once a step throws it past that point nothing pulls it back, and ngspice's relative tolerance accepts the point. In degenerated_kit_bias at ff_cold the same run reached the held state, but only through true gmin stepping, which overflowed the body's expression on the way and left an error in the log. The same decks converge at once when `vref` alone is added to the nodeset, and not when only the nets between the units are added. Each state now holds every net of the amplifier, and both runs converge at the first Newton solve. On the slow boosted design the change moved `dc_db` by at most 0.004 dB, each run's plateau by at most 0.006 dB and `pm_deg` by at most 0.023 degrees at tt, ss_cold and fs_hot. Those shifts are Newton's tolerance, since with `reltol=1e-6` the `zero` runs reach the same operating point and figures from either start.

The noise bench now does the same. Its state deck reads every net of the amplifier, and the nodeset of its later decks holds them all, because on the degenerated folded cascode its amplifier deck failed its operating point at tt_low with the five state nodes alone. Where both versions converged, the noise figures agree within 0.003 fA/rtHz.

At full scale the transient inputs stand apart by the ramp's dynamic error, the differential input that the amplifier needs to move its outputs at I/C_F. It is 42 mV at tt and 58 mV at fs_hot (sign-off run of 2026-12-26 on 362f2ca). No operating point keeps it, because the DC loop pulls the inputs together, so each C_F path is set to put its output at the transient value above the inputs' common mode. On the slow boosted design, holding each C_F at its transient voltage instead pushed both outputs further out than the transient state (19 mV at tt, 24 mV at fs_hot), and at fs_hot the probe then read 54.2 dB with a cascode 37.6 mV out of saturation (probe of 2026-12-25, not kept). At ss_cold the full-scale operating points did not converge with the inputs nodeset at their transient values, nor with ngspice's default of 100 DC iterations, so the deck sets `itl1=1000`.

The differential runs inject in antiphase and the common-mode runs in phase. From each pair of runs the script forms T_v = -v_a/v_b and T_i = -i_driver/i_load on difference or sum quantities and combines them as Middlebrook's double injection, T = (T_v T_i - 1)/(T_v + T_i + 2), which is exact for one injection point. The phase margin is taken at every downward unity crossing and the least is kept. A response that never falls through unity fails the run.

The loop gain's low-frequency value is read as the top of the plateau between 1 Hz and 10 kHz (`dc_db`, at `dc_hz`). Below it the open switches' leakage lets the feedback fall away, and with boosting the amplifier's dominant pole, the unity-gain frequency over the plateau, lies near 68 Hz at tt and 135 Hz at fs_hot, so the two corners overlap and no single frequency lies on a flat plateau. The top reads the plateau low, never high. At tt it is 85.64 dB in the `zero` run, at 14.1 Hz (sign-off run of 2026-12-26 on 362f2ca). On the slow boosted design it was 86.0 dB there, where the voltage-injection ratio, which leaves out the load capacitance, read 87.0 dB. On the unboosted design the plateau was flat from 30 Hz to 100 Hz and the figure was read at 100 Hz.

### Figures and judging

| Figure | Meaning |
|---|---|
| `c_wiring_ff` | wiring capacitance on each input node |
| `settle_uv` | move of the outputs' common mode over the ten periods before the `zero` reading |
| `trim_code`, `gain_db` | code of the 27 C search, and the gain there at the corner's temperature |
| `fs_na`, `fs_pos_mv`, `fs_neg_mv` | full-scale current and the outputs of the two full-scale periods |
| `RUN_dc_db`, `RUN_dc_hz` | top of the plateau and its frequency, for RUN = `zero`, `pos`, `neg` |
| `RUN_pm_deg`, `RUN_ugf_hz` | least phase margin and its unity crossing |
| `RUN_cm_pm_deg`, `RUN_cm_ugf_hz` | the same for the common-mode loop, or `RUN_cm_peak_db` when it never crosses unity |
| `RUN_op_NODE_v`, `RUN_tran_NODE_v` | operating point and transient state of each of the five nodes |
| `RUN_tran_in_diff_mv` | `inp` less `inn` in the transient state |
| `RUN_op_error_mv`, `RUN_sat_margin_mv` | operating-point error and least saturation margin |
| `dc_db`, `pm_deg`, `sat_margin_mv` | least of the three runs, read by the loop_gain and phase_margin rows |
| `ugf_hz`, `op_error_mv` | unity crossing of the run with the least phase margin, and the greatest error |

A last line names the run that gives each least figure and the device with the least saturation margin.

The bench fails when `settle_uv` exceeds 100 uV either way. The loop settles by about 0.86 a period (Common-mode feedback state), so a move of 100 uV over ten periods leaves at most about 30 uV to come. A run's operating-point error is the largest distance of `outp`, `outn` and the inputs' common mode from its transient state. The bench fails when the error of any run exceeds 10 mV, when any amplifier transistor in any run has |V_DS| below its |V_DSAT| as ngspice reports it, or when a full-scale period ends more than 4 mV from 400 mV (the nonlinearity row's 0.5 % of the 0.8 V span). A failed check does not hide the figures. The script prints every figure first and then exits non-zero, so sign-off takes no value from the run and the two rows read "not measured" at that corner, while the command's log keeps the figures for the pending rows. A device out of saturation at full scale is a fault of the design, and the loop gain of that state is the figure that its pending row must quote.

From the sign-off run of 2026-12-26 on 362f2ca, each corner's command log:

| Corner | code | zero (dB) | pos (dB) | neg (dB) | pm_deg | sat_margin_mv | op_error_mv | settle_uv | exit |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 85.64 | 84.62 | 84.63 | 87.26 | 48.66 (zero, `xmreplica_sink_f0`) | 0.61 | -2.9 | 0 |
| tt_low | 4 | 82.64 | 78.71 | 78.69 | 86.81 | 30.93 (pos, `xmsinka_f0`) | 0.61 | -5.8 | 0 |
| ss_cold | 0 | 82.58 | 80.64 | 80.62 | 86.36 | 24.46 (pos, `xmsinka_f0`) | 0.44 | -2.0 | 0 |
| ff_hot | 20 | 80.06 | 72.01 | 71.98 | 87.26 | 40.56 (zero, `xmreplica_sink_f0`) | 0.82 | -3.1 | 0 |
| ss_hot | 21 | 83.75 | 74.22 | 74.24 | 87.39 | 24.37 (pos, `xmcascode_na_f0`) | 0.65 | -29.7 | 0 |
| ff_cold | 0 | 83.78 | 83.47 | 83.48 | 86.49 | 32.09 (pos, `xmsinka_f0`) | 0.59 | -3.9 | 0 |
| sf_cold | 0 | 80.83 | 79.19 | 79.17 | 86.13 | 10.28 (pos, `xmsinka_f0`) | 0.62 | -1.8 | 0 |
| fs_hot | 20 | 77.49 | 66.78 | 66.80 | 88.11 | 14.13 (zero, `xmboost_refa_f0`) | 0.66 | -14.5 | 0 |

The logs do not print the exit status. Every run's figures pass the script's checks, and sign-off, which takes no value from a non-zero exit, took them at every corner. The probe's codes lie below the gain deck's (5 against 11 at tt, 20 against 28 at fs_hot), because the extracted bank carries more capacitance at a code than the schematic bank that the gain deck runs. The least phase margin lies in the `zero` run at every corner. Where two runs print the same figure, the script names the one that is less before rounding. At the hot corners the full-scale runs lose 8.1 dB to 10.7 dB against the `zero` run. The sink `xmsinka_f0` comes nearest to leaving saturation at tt_low and the three cold corners, by 10.28 mV at sf_cold, and the booster's reference `xmboost_refa_f0` at fs_hot, by 14.13 mV. The NMOS cascode `xmcascode_na_f0` keeps 24.37 mV at ss_hot. The row misses at fs_hot only, by 3.2 dB, and holds at ff_hot with 1.98 dB to spare. With the PMOS cascodes at 4 um the same probe read 69.90 dB at ff_hot and 65.49 dB at fs_hot (signoff sim of 2026-12-26); at ff_hot the top of the swing left them 0.21 V of V_SD.

On the slow boosted design, with the gain deck's previous CMFB start, from which this bench takes its states, the output common mode at the end of a period sat 18 mV lower at fs_hot (0.546 V against 0.564 V). From those states the bench read 60.35 dB at fs_hot and 69.99 dB at ss_hot, with `xmcascode_na_f0` 9.97 mV and 14.71 mV out of saturation, and exited 1 at both (signoff sim of 2026-12-25). The previous gain deck run on that design's netlists gave the same at fs_hot, 60.36 dB with 9.92 mV out of saturation, and that design's gain deck on the previous netlists gave its 63.89 dB (signoff sim of each at fs_hot, 2026-12-25), so the change was the start's and not the netlists'. A device out of saturation at full scale is the fault that finding 15 of the design review describes, and the bench fails on it.

## Results on the schematic

The figures below are from the sign-off run of 2026-12-26 on 362f2ca (`signoff run signoff/tia.toml`) of the degenerated folded cascode. It is the boosted design with its boosters slowed by 3 pF and shorted in reset, with `res_xhigh_po_0p35` resistors under the sinks (42.5 mV at design current) and under each nfet on `ibias` (24.5 mV), and PMOS cascodes of 8 um. The rows are from the run's table and the rest from each bench's log in the run's folder. The sizer's predictions are from `odelta size specs/tia.toml` with this tree's tables.

| Row | Limit | tt | tt_low | ss_cold | ff_hot | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 137 to 139 | 137.99 | 138.00 | 137.68 | 137.88 | 137.88 | 137.75 | 137.64 | 137.77 |
| sizer | | 138.03 | 137.99 | 137.83 | 137.92 | 137.92 | 137.88 | 137.82 | 137.91 |
| trim code |  | 11 | 10 | 0 | 28 | 29 | 0 | 0 | 28 |
| sizer | | 12 | 12 | 0 | 30 | 30 | 0 | 0 | 30 |
| nonlinearity (%) | at most 0.5 | 0.072 | 0.097 | 0.116 | 0.113 | 0.096 | 0.080 | 0.145 | 0.201 |
| sizer | | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| span of the end points (mV) | at least 800 | 802.0 | 802.0 | 802.0 | 801.9 | 801.9 | 802.2 | 801.9 | 802.2 |
| current (uA) | at most 2.5 | 2.400 | 2.289 | 2.197 | 2.383 | 2.333 | 2.377 | 2.181 | 2.413 |
| of which `vcmo` (nA) |  | 15.6 | 21.9 | 18.8 | 22.8 | 36.9 | 2.9 | 17.4 | 26.5 |
| sizer | | 2.29 | 2.19 | 2.09 | 2.28 | 2.22 | 2.28 | 2.05 | 2.32 |
| loop gain, least of three runs (dB) | at least 70 | 84.62 | 78.69 | 80.62 | 71.98 | 74.22 | 83.47 | 79.17 | 66.78 |
| loop gain, `zero` run (dB) |  | 85.64 | 82.64 | 82.58 | 80.06 | 83.75 | 83.78 | 80.83 | 77.49 |
| sizer, at the swing ends | | 82.65 | 74.49 | 77.19 | 66.19 | 69.32 | 82.16 | 77.33 | 63.96 |
| phase margin (deg) | at least 60 | 87.3 | 86.8 | 86.4 | 87.3 | 87.4 | 86.5 | 86.1 | 88.1 |
| sizer | | 85.3 | 85.3 | 84.9 | 85.5 | 85.4 | 85.1 | 85.1 | 85.6 |
| unity gain (MHz) |  | 1.00 | 0.93 | 1.01 | 0.86 | 0.90 | 1.08 | 0.96 | 0.79 |
| common-mode margin, least of three (deg) |  | 88.1 | 88.2 | 88.1 | 88.3 | 88.4 | 87.9 | 88.2 | 88.3 |
| operating point error, greatest of three (mV) | at most 10 | 0.61 | 0.61 | 0.44 | 0.82 | 0.65 | 0.59 | 0.62 | 0.66 |
| least saturation margin of three (mV) | above 0 | 48.7 | 30.9 | 24.5 | 40.6 | 24.4 | 32.1 | 10.3 | 14.1 |
| reset residue (%) | at most 0.1 | 0.022 | 0.023 | 0.019 | 0.027 | 0.035 | 0.016 | 0.016 | 0.034 |
| noise (fA/rtHz) | at most 50 | 49.7 | 50.2 | 44.0 | 61.8 | 60.6 | 43.6 | 44.7 | 64.3 |
| sizer |  | 52.00 | 52.97 | 46.80 | 62.43 | 61.67 | 46.02 | 46.39 | 64.31 |
| noise, 256-period transient |  | 49.5 | 46.4 | 41.6 | 56.2 | 58.8 | 43.3 | 43.0 | 58.8 |
| repeat (uV) |  | 45.6 | 39.2 | 104.6 | 51.7 | 72.9 | 40.2 | -3.0 | 219.3 |
| CMFB ratio, gain deck | -0.95 to 0.95 | 0.863 | 0.868 | 0.888 | 0.851 | 0.861 | 0.858 | 0.872 | 0.871 |
| CMFB drift, gain deck (mV) | at most 10 | -0.31 | -0.26 | -1.67 | 0.60 | 0.11 | -0.67 | -0.53 | 0.06 |

Under mismatch at tt, the run's 20 samples of the gain read 137.98 dB to 138.05 dB at codes 10 to 12, and its 10 samples of the nonlinearity 0.065 % to 0.137 % at the same codes, with spans of 802.0 mV to 802.1 mV. Every sample passed the CMFB checks, with drifts of -0.66 mV to 0.14 mV. The longer PMOS cascodes changed the number of devices, so the seeds now draw other dice than in the runs before them. Every row that these benches measure holds on the schematic at every corner except two. Noise misses at tt_low, ff_hot, ss_hot and fs_hot and meets the row at tt, ss_cold, ff_cold and sf_cold (see the noise note), and loop gain misses at fs_hot.

Notes on these figures:

- The cap-high corners (ss_cold, ff_cold, sf_cold) stop at code 0 and read 137.64 dB to 137.75 dB. Code 0 is already more C_F than they need at 27 C, so they cannot reach 138.02 dB. The row still holds with 0.64 dB to spare, inside the 138 +/- 0.7 dB that needs no re-centring of the bank.
- The lag behind the ideal ramp, from the gain and the sizer's C_F at the chosen code, is 179 ns (ff_cold) to 245 ns (fs_hot), 9.0 % to 12.3 % of T. On the slow boosted design it was 170 ns to 252 ns. The sizer's formula gives 151 ns to 192 ns and counts no booster, so its codes run one or two steps high. Its gain agrees within 0.19 dB at every corner.
- The sizer's nonlinearity counts only the change of A_0 over the swing and reads 0.00 %. The decks read 0.072 % to 0.201 %, worst at fs_hot as on the slow boosted design (0.264 %).
- The sizer holds the loop gain at the ends of the swing, where by its model the sinks leave saturation at every corner and the PMOS cascodes at 125 C, so it reads 64.0 dB to 69.3 dB at the hot corners. The probe, also run from both full-scale states, reads 66.78 dB to 74.22 dB there, and misses at fs_hot.
- The least saturation margin of the probe's three operating points, 10.28 mV at sf_cold, belongs to `xmsinka_f0` at positive full scale. In the `zero` run there it is 10.33 mV. At fs_hot the least is 14.13 mV, in `xmboost_refa_f0` in the `zero` run.
- The reset leaves at most 0.035 % (ss_hot). What differs between two +I periods (`repeat_uv`) is at most 219 uV (fs_hot, 0.07 % of the output). On the slow boosted design, whose slow boosters carry it over although their outputs are shorted in reset, it was at most 253 uV, and without the short 776 uV (amplifier study).

With PMOS cascodes of 4 um the design read 43.65 to 64.41 fA/rtHz of noise and at most 0.195 % of nonlinearity in its sign-off run of 2026-12-25 on 75e57c9. The design before it, the slow boosted design without resistors, read 47.7 to 71.3 fA/rtHz of noise, at least 63.97 dB of loop gain (fs_hot), at most 2.476 uA (ff_cold) and at most 0.264 % of nonlinearity (fs_hot) in its sign-off run. Before gain boosting, the sign-off run read 137.70 dB to 138.02 dB of gain, 0.066 % to 0.287 % of nonlinearity, 2.114 uA to 2.358 uA, 59.9 dB to 69.0 dB of loop gain and 85.7 to 86.7 degrees of phase margin.

## Run time

The sign-off run of 2026-12-26 on 362f2ca took 7 min 19 s on the eight cores of this machine, 248 s of it in the spec check and 190 s in the faults check; its loop bench runs 106 periods at each corner for the settled states. A clean clone of 336e93b (the same benches and cells) under `.ci/run`, pinned to two cores with `taskset -c 0,1` and an empty HOME, took 42 min 1 s: 233 s of tables, 800 s of tests and 1466 s of sign-off (735 s in the spec check and 730 s in the faults check). The sign-off run of 2026-12-25 on 75e57c9 spent 230 s in the spec check and 122 s in the faults check. On the slow boosted design a whole `signoff run signoff/tia.toml` took 5 min 54 s on the eight cores of this machine, with the loop bench's three runs (215 s in the spec check, 139 s in the faults check). Before those, with the noise bench and its fault, it took 5 min 4 s (183 s and 121 s; run of 2026-12-25). An earlier run of the same day, before the fault and before the noise sources moved from `trnoise` to `trrandom`, took 11 min 4 s on two cores (`taskset -c 0,1`), 663 s of it in the spec check; the final tree was not timed on two cores. Before the loop and noise benches, the run took 48 s on eight cores.

## Tests

`tests/test_benches.py` runs each deck on a stand-in `tia` made of ideal elements: an integrator with a switched C_F = C_0 + code x 4 fF, an output stage with chosen square and cube terms, a control node that relaxes to 0.5 V (by exp(-1) a period unless the test sets another rate), and an optional supply current or output resistance. It also runs the gain and current decks on the sized schematic at tt against the sizer. The checks of the decks are lifted out from between their marker comments and run in a small ngspice deck on given values.

| Case | Expected |
|---|---|
| gain on C_0 = 400 fF | the nearest code as the test computes it, and 2T/C_F within 0.05 dB |
| target 0.3 and 0.7 of a step past code 20 | codes 20 and 21 |
| target beyond either end of the range | codes 31 and 0 |
| input sense swapped, a run too short for its measures, a stand-in with the wrong ports | the run fails |
| control node relaxing to 0.5 V by exp(-1) a period | `cmfb_mv` 500 mV within 1 mV |
| control node relaxing by 0.94 and by 0.96 a period, current deck | the first passes with `cmfb_rho` 0.94, the second fails |
| ratio check on given values | -0.949 and 0.949 pass, -0.951 and 0.951 fail; a step of 10.1 uV either way passes, 9.9 uV fails; a missing or NaN input fails |
| drift check of each deck on given values | 0.01 mV inside its limit either way passes, 0.01 mV past it fails; a missing or NaN input fails |
| span check on given values | 800.1 mV passes, 799.9 mV and -800.1 mV fail; a missing or NaN input fails |
| square 0.05, cube +0.5 and -0.5 (V^-1, V^-2) | the hand-calculated deviation at the printed full scale within 5 %, with its largest point on either side of zero |
| linear stand-in | `inl_pct` below 0.001 %, `span_mv` 802 mV within 0.2 mV, full scale 0.401 V over 2T/C_F within 0.2 % |
| 1.5 uA drawn from `vdd` | 1.58 uA within 1 % |
| 2.5 kohm in series with `outp`, then with `outn` | the exp(-9.85 ns / 2.5 ns) residue within 2 % |
| every transient deck of the TIA | `.option rshunt=1e15` once, and a nodeset with the sinks' sources at 40 mV, ahead of its control section |
| sized schematic at tt, gain deck | the lag that the gain implies, T - gain x C_F/2, within 25 % of the sizer's; no lag, twice the lag on either side and a code ten steps off each fail the comparison |
| sized schematic at tt, current deck | within 10 % of the sizer's, the sum of its parts, and `ivcmo_ua` within 10 % of the charge of each reset (Reference currents) |

`tests/test_loop_bench.py` checks the probe's script.

| Case | Expected |
|---|---|
| two runs made from a loop with known driver, load and transconductance, differential and common | T = -k/(Y_a + Y_b) at every point, and the margin at its crossing |
| two falling unity crossings of 80 and 30 degrees, in both orders | 30 degrees, at the right crossing |
| two humps of unequal height, in both orders | the higher |
| a response that never falls through unity, above or below it | the script fails, naming why |
| a missing, garbled, short or unsorted `.ac` output; no environment; a netlist without `ota` | the script fails |
| the extracted bank in place of the schematic bank; no extracted bank, one with other ports, a netlist or a file without `cf_bank` | the bank's lines replace the schematic's; the others fail |
| the specification's wiring; a negative, NaN or infinite capacitance, and a specification without `c_wiring`, garbled or with text | 10 fF on each input node in both decks; the others fail |
| the state deck | states read at the ends of periods 100, 103 and 106 of its last run, the settling read from period 90 |
| `settle_uv` of 99.9 and -99.9, 100.1 and -100.1 uV, NaN, garbled or missing | the first two pass, the others fail |
| each of the three runs given an operating-point error of 9.9, 10.1 and -10.1 mV, and a saturation margin of 0.1 and -0.1 mV | 9.9 mV and 0.1 mV pass, the others fail and name the run; the figures are printed either way |
| the operating-point error with the inputs at their common mode, one output moved, both inputs moved, one input moved | 0, 3.7, 20 and 10 mV |
| full-scale periods ending at 396.1 and -403.9 mV, and one end at 395.9, 404.1, -395.9, -404.1 mV or NaN | the first passes, the others fail, also through the script |
| the held C_F sources for a full-scale state | each output's transient value less the inputs' common mode |
| loop gains of 71.0, 75.5 and 80.2 dB in all six orders over the runs | 71.0 dB, with its phase margin and saturation margin, and the run named |
| a figure missing, NaN or infinite in any run; a state log with a value missing or garbled; a negative full-scale current | the script fails, naming the run or value |
| sized schematic at tt, three runs | the extracted bank in both netlists, 10 fF of wiring and `settle_uv` inside its limit; each within 10 mV of its transient and saturated; full scale at 400 mV within 4 mV; the current 0.4 V over the measured gain within 0.1 %; the figures the least of the three |
| sized schematic at tt, `zero_dc_db` | within 0.8 dB of an open-loop `.ac` of `ota` times C_F/(C_F + C_IN + C_P), whose feedback factor is 1.00 dB; it reads 1.07 dB under, a listed miss (`odelta:miss:loop_dc_against_open_loop_tt`) |
| sized schematic at tt, a second break at the amplifier's inputs | phase margin within 5 degrees, unity gain within 5 %, plateau within 0.5 dB |
