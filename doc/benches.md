# Transient benches of the TIA

Four ngspice decks under `benches/` hold the whole `tia` to the gain, nonlinearity and current rows of the specification and to the reset goal. Each instantiates `tia` as `xdut`, feeds it from `{vdd}`, loads each output with 1 pF and drives each input from an ideal current source. Sign-off supplies the models, the corner's temperature and the mismatch seed, and runs the same decks on the schematic now and on the extracted TIA once it is laid out.

| Deck | Prints | Row or goal |
|---|---|---|
| `gain.sp` | `gain_db`, `trim_code`, `repeat_uv`, the two period outputs | gain, gain_mismatch |
| `linearity.sp` | `inl_pct`, `trim_code`, the end-point gain and full scale | nonlinearity, nonlinearity_mismatch |
| `current.sp` | `idd_ua`, and the supply part alone | current |
| `reset.sp` | `residue_pct`, its output and input parts, the swing before the reset | goal on `reset_residue` |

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

## Results on the schematic

From `signoff run signoff/tia.toml` of 2026-12-25 on this tree. The sizer's predictions are from `odelta size specs/tia.toml` of the same day.

| Row | Limit | tt | tt_low | ss_cold | ff_hot | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 137 to 139 | 138.00 | 138.02 | 137.72 | 137.88 | 137.88 | 137.77 | 137.70 | 137.76 |
| sizer | | 138.00 | 138.03 | 137.88 | 137.90 | 137.90 | 137.93 | 137.88 | 137.94 |
| trim code | | 11 | 10 | 0 | 28 | 29 | 0 | 0 | 28 |
| sizer | | 13 | 12 | 0 | 31 | 31 | 0 | 0 | 30 |
| nonlinearity (%) | at most 0.5 | 0.069 | 0.085 | 0.088 | 0.115 | 0.097 | 0.066 | 0.094 | 0.287 |
| sizer | | 0.00 | 0.00 | 0.00 | 0.01 | 0.01 | 0.00 | 0.00 | 0.01 |
| current (uA) | at most 2.5 | 2.352 | 2.213 | 2.127 | 2.302 | 2.242 | 2.358 | 2.114 | 2.327 |
| sizer | | 2.38 | 2.24 | 2.17 | 2.31 | 2.25 | 2.40 | 2.17 | 2.34 |
| reset residue (%) | at most 0.1 | 0.023 | 0.024 | 0.019 | 0.029 | 0.036 | 0.016 | 0.017 | 0.030 |
| repeat (uV) | | 20 | 24 | 115 | 52 | 86 | 9 | 0 | 242 |

Under mismatch at tt, the 20 samples of the gain read 137.98 dB to 138.06 dB, with codes 10 and 11, and the 10 samples of the nonlinearity read 0.059 % to 0.082 %. Every row that these decks measure holds on the schematic at every corner.

Notes on these figures:

- The cap-high corners (ss_cold, ff_cold, sf_cold) stop at code 0 and read 137.70 dB to 137.77 dB. Code 0 is already more C_F than they need at 27 C, so they cannot reach 138.02 dB. The row still holds with 0.7 dB to spare, inside the 138 +/- 0.7 dB that needs no re-centring of the bank.
- The lag behind the ideal ramp, from the gain and the sizer's C_F at the chosen code, is 174 ns to 248 ns (9 % to 12 % of T). The sizer's formula gives 141 ns to 186 ns, so its codes run two or three steps high. Its gain agrees within 0.18 dB at every corner, because where the trim has room its own code makes up for the lag.
- The sizer's nonlinearity counts only the change of A_0 over the swing. The decks read 0.066 % to 0.287 %, against its 0.01 % or less. fs_hot is worst, where the sinks leave saturation at the ends of the swing (least margin -89 mV in the sizer).
- The reset leaves at most 0.036 % (ss_hot). What differs between two +I periods (`repeat_uv`) is larger, up to 242 uV at fs_hot (0.08 % of the 309 mV output), and comes from the common-mode state, not from the reset.

## Run time

A whole `signoff run signoff/tia.toml` took 48 s on the eight cores of this machine and 181 s on two (`taskset -c 0,1`), 180 s of it in the spec check, which runs these four decks at eight corners and 30 mismatch samples besides the C_F bank's bench (runs of 2026-12-25).

## Tests

`tests/test_benches.py` runs each deck on a stand-in `tia` made of ideal elements: an integrator with a switched C_F = C_0 + code x 4 fF, an output stage with chosen square and cube terms, and an optional supply current, output resistance or relaxing control node. It also runs the gain and current decks on the sized schematic at tt against the sizer.

| Case | Expected |
|---|---|
| gain on C_0 = 400 fF | the nearest code by hand, and 2T/C_F within 0.05 dB |
| target 0.3 and 0.7 of a step past code 20 | codes 20 and 21 |
| target beyond either end of the range | codes 31 and 0 |
| input sense swapped, a run too short for its measures, a stand-in with the wrong ports | the run fails |
| control node relaxing to 0.5 V by exp(-1) a period | `cmfb_mv` 500 mV within 1 mV |
| square 0.05, cube +0.5 and -0.5 (V^-1, V^-2) | the hand-calculated deviation within 5 %, with its largest point on either side of zero |
| 1.5 uA drawn from `vdd` | 1.58 uA within 1 % |
| 2.5 kohm in series with `outp`, then with `outn` | the exp(-9.85 ns / 2.5 ns) residue within 2 % |
| sized schematic at tt | gain within 10 % of 2(T - tau)/C_F at the same code, current within 10 % of the sizer's |
