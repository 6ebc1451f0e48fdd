# Noise equations

`odelta/noise.py` gives the input-referred current noise density of the three TIA styles of "Exploring the Noise Limits of Fully-Differential Micro-Watt Transimpedance Amplifiers for Sub-pA/rtHz Sensitivity" (Section II), term by term, in A^2/Hz. The sizer reads them, and `odelta noise` prints them side by side.

| Style | Terms |
|---|---|
| common gate, Eq. 1 | load resistors 2kT/R_D, bias devices i_n,M1^2/2 |
| resistive feedback, Eq. 4 | feedback resistors 2kT/R_F, amplifier v_n^2 (1 + (w R_F C_IN)^2)/(4 R_F^2) |
| capacitive feedback, Eq. 11 and two terms of our own | amplifier, aliasing, reset |

The capacitive form refers everything to the input through the gain 2(T - tau)/C_F times the integration's sinc at the frequency of interest, where tau is the lag of the output behind the ideal ramp. Its three terms are:

- Amplifier: v_n^2 ((C_F + C_IN + C_P)/C_F)^2 over the gain squared. With C_P = 0 and no lag this is Eq. 11. The noise gain counts the whole input node, wiring and switches (C_P) included.
- Aliasing: the output is sampled once a period, so the white part of the amplifier's output noise, with a single-pole closed-loop bandwidth f_cl, folds onto the band. The folded density is the in-band density times the sum over aliases, (pi f_cl T_s) sinh(2 pi f_cl T_s)/(cosh(2 pi f_cl T_s) - cos(2 pi f T_s)), which tends to pi f_cl T_s for a wide loop. The term holds the excess over the unfolded white part. The flicker part is not folded.
- Reset: when the reset opens, each input node freezes a charge of variance kT (C_F + C_IN + C_P), which the amplifier then moves onto C_F. Sampled once a period it is white, 4kT (C_F + C_IN + C_P) T_s / C_F^2 at the differential output.

The amplifier's differential input noise comes from the tables (`amplifier_noise`, `folded_cascode`). Each device group's drain noise, thermal and flicker at the frequency of interest, is scaled from the table's reference width by the group's current and referred to the input through the input pair's gm. The input pair, the folding sinks and the PMOS loads each add 2 S_id/gm_in^2. The tail's noise is common mode and the cascodes are degenerated, so both add nothing. `dominant` names the group with the largest share.

Inputs are checked: a capacitance, resistance, period or integration time of zero or less, an input or parasitic capacitance below zero, an integration time longer than the period, a lag not shorter than T and a temperature at or below absolute zero each raise `NoiseError`, and the command exits with 1.

## The three styles at the specification's point

Printed by `python doc/noise_figures.py` (run of 2026-12-24, tables of the characterisation run of the same day), at tt and 10 kHz, for a gain of 138 dB (R_D = R_F = 3.98 Mohm, C_F = 0.5 pF with T = 1.99 us in a 2 us period). The amplifier is a folded cascode at the plan's starting current split, with gm/ID chosen for this note, not by the sizer: a `pfet_01v8_lvt` pair of L = 1 um at gm/ID = 15 and 0.7 uA per device, `nfet_01v8_lvt` sinks of L = 4 um at gm/ID = 8 and 1 uA, and `pfet_01v8_lvt` loads of L = 4 um at gm/ID = 8 and 0.3 uA. C_P is the C_F bank's largest input load, 27 fF. The common gate's bias devices are `nfet_01v8_lvt` of L = 4 um at gm/ID = 8 and 0.15 uA, which leaves 0.6 V across each R_D.

Amplifier input noise by group (nV/rtHz):

| Group | 27 C white | 27 C flicker | 125 C white | 125 C flicker |
|---|---|---|---|---|
| input | 45.5 | 68.0 | 48.9 | 42.9 |
| sink | 64.0 | 105.4 | 76.6 | 80.2 |
| load | 24.1 | 13.2 | 28.3 | 11.9 |
| tail | 0.0 | 0.0 | 0.0 | 0.0 |
| total | 82.1 | 126.1 | 95.1 | 91.8 |

Input-referred current noise (fA/rtHz), with gm_in = 10.5 uS, C_IN = 14.9 fF at 27 C and 50.6 fF at 125 C, f_cl near 1.4 MHz and a lag of 7.4 % and 7.9 % of T:

| Style | Term | 27 C | 125 C |
|---|---|---|---|
| common gate | load resistors | 45.6 | 52.6 |
| common gate | bias devices | 257.8 | 232.1 |
| common gate | total | 261.8 | 238.0 |
| resistive | feedback resistors | 45.6 | 52.6 |
| resistive | amplifier | 18.9 | 16.6 |
| resistive | total | 49.4 | 55.1 |
| capacitive | amplifier | 22.1 | 20.8 |
| capacitive | aliasing | 34.9 | 41.1 |
| capacitive | reset | 36.4 | 43.5 |
| capacitive | total | 55.0 | 63.4 |

This straw-man amplifier misses the 50 fA/rtHz row. The folding sinks dominate: `nfet_01v8_lvt` reads a thermal noise well above the square-law value (gamma near 1.75, see the device tables' note), and at 1 uA their gm is 8 uS against the pair's 10.5 uS. Lowering the sinks' gm/ID to 4 at L = 8 um takes their white part from 64 to 48 nV/rtHz at 27 C but raises their flicker part, since a narrower device has more. The sizer has to trade the sinks' gm against the pair's and the current split, which is the second review's first case.

The reset term alone takes 36 fA/rtHz at 27 C and 44 fA/rtHz at 125 C here, above the 32 and 37 of an ideal node because of C_IN, C_P and the lag.

`odelta noise` prints the same styles for values given on the command line, for example the 125 C column with the amplifier given by its noise:

```
odelta noise --temp 125 --cin 50.6e-15 --cp 27e-15 --lag 0.157e-6 --fcl 1.36e6 --vn-white 95.1e-9 --vn-flicker 9.18e-6
```

(`--vn-flicker` is the flicker amplitude at 1 Hz of a 1/f spectrum, here 91.8 nV/rtHz at 10 kHz.) It prints a capacitive total of 63.43 fA/rtHz and a gain of 137.30 dB, the lag's cost before trim.

## Checks

Hand calculations in the tests, each to 0.3 %:

| Case | Figure |
|---|---|
| Eq. 4, R_F = 4 Mohm, noiseless amplifier, 27 C | 45.5 fA/rtHz |
| reset, C_F = 0.5 pF, T = 1.99 us, 2 us period, C_IN + C_P = 0, 27 C and 125 C | 32.3 and 37.3 fA/rtHz |
| reset, as above with C_IN + C_P = 0.1 pF, 125 C | 40.8 fA/rtHz |
| Eq. 11, v_n = 10 nV/rtHz, C_F = 0.5 pF, C_IN = 0.1 pF, before aliasing | 1.51 fA/rtHz |
| aliasing of a 1 MHz loop sampled every 2 us | 2 pi in power, 2.5 in amplitude |
| C_IN = 0.5 C_F against C_IN = 0 | amplifier and aliasing terms 2.25 times, reset 1.5 times |

Second simulations in ngspice at tt, 27 C and 10 kHz, each TIA built from kit devices, with an ideal current source between the inputs and the noise read as `inoise_spectrum` (`tests/test_noise.py`, run of 2026-12-24):

| TIA | Devices | Equation terms (fA/rtHz) | Equation total | .noise |
|---|---|---|---|---|
| common gate | R_D `res_xhigh_po` 1 x 50 um (106 kohm), common-gate `nfet_01v8_lvt` 2/1 um, bias `nfet_01v8_lvt` 2/4 um at V_GS = 0.45 V | load resistors 279.7, bias devices 201.1 | 344.5 | 346.0 |
| resistive feedback | R_F `res_xhigh_po` 1 x 470 um (1 Mohm), amplifier a pseudo-differential `nfet_01v8_lvt` 2/0.5 um common-source pair with `pfet_01v8_lvt` 2/0.35 um loads | feedback resistors 91.2, amplifier 83.0 | 123.3 | 124.9 |

The resistive case is drawn with gm R_F near 170, because Eq. 4 assumes an ideal amplifier. An earlier draft of this test (2026-12-24), with gm R_F of 0.47, read 11 % above `.noise`. There the stage refers a drain noise current i_d to the input as i_d/|1 - gm R_F|, while Eq. 4 takes i_d/(gm R_F), 13 % more on the amplifier term.

ngspice gives the body of `res_xhigh_po` no thermal noise. Its value depends on its own voltage, so ngspice builds it as a behavioural element, and only the two head resistors are noisy: a 1 x 50 um resistor of 106 kohm reads 15.4 fA/rtHz against 395 fA/rtHz from 4kT/R. A test keeps that on record. The two TIAs above add the body's noise back with a resistor of the same value in parallel with a noiseless negative conductance, so that DC and AC are untouched. Every bench that relies on the noise of `res_xhigh_po`, such as the crossover stretch row's, must do the same.

## The noise bench

`benches/noise.py` gives the noise row's figure from four ngspice runs at each corner, with no random draw:

| Run | What it reads |
|---|---|
| the gain deck whole | the trim code of the 27 C search, the measured gain, and the node voltages at the end of a period with no input |
| `cf_bank` alone at that code | C_F of both sides, by AC current at 1 MHz |
| the TIA in the reset phase, each input switch fed through its own source | the input node's whole capacitance C_F + C_IN + C_P, by AC current at 1 MHz in antiphase |
| the TIA in the integration phase, with the loop probe's DC-only paths | `.noise` referred to a source in series with one amplifier input, the amplifier's differential input noise, and that source's transfer to the output, with the closed loop's -3 dB frequency |

The input noise is fitted as white + 1/f between 100 Hz and 100 kHz, on the relative error. The bench then refers both parts to the input at 10 kHz. The gain is the one measured, so the lag is counted without a model of it. The white part is folded over the aliases of the 500 kHz sampling with the measured bandwidth. The reset charge kT (C_F + C_IN + C_P) of each side is taken as white in the sampled output.

The amplifier's density is referred to the probe source, which sits between the input node and the pair's gates. Its noise gain is therefore that source's own transfer to the output at 10 kHz, read from the same integration-phase run. For an amplifier that holds its gates still, this transfer is (C_F + C_P)/C_F, because the gates' capacitance sees no signal. `.noise` has already counted C_IN in the density referred to the source. The noise equations instead put v_n in front of the whole node, with a noise gain of (C_F + C_IN + C_P)/C_F, and their v_n is lower by the ratio of the two. An earlier form of the bench took node/C_F as the noise gain, and so counted C_IN twice. The transfer reads 1.008 to 1.016 over the corners against 1.040 to 1.059 for node/C_F, so the old amplifier part read 3.1 % to 4.2 % high.

The bench prints `noise.in_10k_fa`, its two parts, the fitted densities, the bandwidth, the noise gain, C_F, the node and the trim code, and then runs the transient cross-check below. It fails beyond 10 mV between its operating point and the transient state, and beyond three standard errors between the transient and the `.noise` figure. A figure that is not a finite number fails both checks. A test holds the rest of its referral equal to `odelta.noise.capacitive` to 1e-9, given the equations' noise gain.

Results on the schematic of the adopted design, the degenerated folded cascode with its boosters slowed by 3 pF and PMOS cascodes of 8 um (`doc/sizing.md`), from the sign-off run of 2026-12-26 on 362f2ca, and the sizer's prediction from `odelta size specs/tia.toml` on the same tree:

| Corner | Total (fA/rtHz) | Amplifier | Reset | Noise gain | White (nV/rtHz) | 1/f at 10 kHz (nV/rtHz) | Transient (fA/rtHz) | Sizer |
|---|---|---|---|---|---|---|---|---|
| tt | 49.7 | 35.4 | 34.9 | 1.0135 | 97.6 | 70.5 | 49.5 | 52.00 |
| tt_low | 50.2 | 36.0 | 35.0 | 1.0121 | 102.4 | 73.8 | 46.4 | 52.97 |
| ss_cold | 44.0 | 30.9 | 31.2 | 1.0087 | 81.7 | 72.0 | 41.6 | 46.80 |
| ff_hot | 61.8 | 46.2 | 41.0 | 1.0134 | 136.7 | 77.5 | 56.2 | 62.43 |
| ss_hot | 60.6 | 44.7 | 40.8 | 1.0153 | 128.8 | 76.6 | 58.8 | 61.67 |
| ff_cold | 43.6 | 30.6 | 31.0 | 1.0085 | 79.4 | 65.5 | 43.3 | 46.02 |
| sf_cold | 44.7 | 31.8 | 31.4 | 1.0082 | 84.9 | 77.3 | 43.0 | 46.39 |
| fs_hot | 64.3 | 49.1 | 41.5 | 1.0139 | 150.2 | 87.9 | 58.8 | 64.31 |

The row holds at tt and the three cold corners and misses at the other four. The slow boosted design before the degenerated one read 47.7 fA/rtHz (ff_cold) to 71.3 (fs_hot) in its sign-off run of 2026-12-25 and missed at five corners. With 30 fF on the boosters the same bench read 51.1 fA/rtHz (ff_cold) to 108.4 (fs_hot) in the sign-off run of 39aa97d, and 126.2 at fs_hot with the gain deck's previous CMFB start; under the bench's earlier referral through node/C_F it read up to 131.0, and the unboosted design 48.3 to 66.9. At fs_hot, with 30 fF and the previous start, the noise split by device groups at 10 kHz (a single-point `.noise` with contributions, run on the deck of that run's folder) was:
- 69 % of the amplifier's noise power from the boosters, most of it from their wide nfet mirrors in weak inversion;
- 14 % from the sinks;
- 10 % from the input pair.

The boosters' noise reaches the output through the folding node's conductance, which is largest at the hot corners, where the input pair has little V_DS. With 3 pF the boosters follow the folding node only up to about 10 kHz, so most of their white noise no longer aliases; at fs_hot they still give 54 % of the amplifier's noise power at 10 kHz (`tests/test_noise_bench.py`). The sizer counts their noise that way and lies within -10.4 % to +2.1 % of the bench (last column); `doc/sizing.md` compares its split with the bench's at fs_hot.

The reset part is 31.0 to 31.4 fA/rtHz at -40 C, 34.9 to 35.0 at 27 C and 40.8 to 41.5 at 125 C (sign-off run of 2026-12-26 on 362f2ca), close to the floor of the plan's noise budget.

### Input node against the sizer

The input node reads 473 fF to 490 fF against C_F of 450 fF to 470 fF, so C_IN + C_P is 19 fF to 26 fF on the schematic (sign-off run of 2026-12-26 on 362f2ca). The sizer counts 52.7 fF at tt. We split the bench's node with a zero-volt source in front of the pair's gates and another in front of the C_F bank, on the node runs of the noise bench at tt and fs_hot with the previous CMFB start (2026-12-25; the node less C_F at tt reads 23.35 fF in the sign-off run of 2026-12-26 on 362f2ca against 22.49 fF there):

| Part (fF) | tt, code 12 | fs_hot, code 29 | Sizer at tt |
|---|---|---|---|
| pair's gates (C_IN) | 13.94 | 16.32 | 13.96 |
| C_F bank besides C_F | 2.38 | 3.90 | 27.1 |
| input reset switch and its dummy | 6.17 | 6.33 | 1.82 |
| wiring | none | none | 10 |
| node less C_F | 22.49 | 26.55 | 52.88 |

C_IN agrees, and nothing is counted twice. The difference is the layout's capacitance. The sizer takes the extracted bank's input load at code 31 (27.1 fF, most of it the array's own wiring, see the note C_F bank, Figures) and 10 fF of wiring from `[load]` of the specification, and the schematic carries neither. The bench measures the reset switch in the reset phase, where its channel is on, and the sizer counts it off, as it is during integration. The sizer is kept as it is, because the extracted TIA will carry the bank's wiring. The comparison within 20 % stays as a listed miss (`odelta:miss:node_against_the_sizer`) until the noise bench runs on the extracted TIA. On the extracted bank at tt (`signoff sim signoff/tia.toml cf_trim --corner tt` of 2026-12-25, and a one-off deck in antiphase on the netlist it extracted), the input load besides C_F is 18.32, 22.01, 25.35 and 26.38 fF at codes 0, 12, 29 and 31. The sizer's code-31 figure therefore counts 4.4 fF too much at the code of tt and 8.1 fF at code 0, which the cold corners choose. With the bank's load at code 12 and 10 fF of wiring, the parts of the table add up to 52.1 fF at tt, against the sizer's 52.88.

## Transient cross-check

After the figure, the bench runs the gain deck's circuit for 4 + 256 periods with no input current. The amplifier's noise and the reset charge are added as sources. ngspice has no device noise in a transient, so the devices' own noise is absent from this run.

| Source | Where | Size |
|---|---|---|
| Gaussian steps held for 47 ns (`trrandom`) | in series with each amplifier input | half the fitted white density |
| eleven such sources through RC sections at half-decade corners from 32 Hz to 3.2 MHz, summed by a chain of VCVS | the same | half the fitted 1/f part, exact at 10 kHz and within 3 % from 1 kHz to 250 kHz |
| `trrandom`, Gaussian, new each period, through 0.5 ns of RC | in series with each input reset switch's `vcmi` | sigma^2 = kT/(C_F + C_IN + C_P), the measured node |

The 256 period outputs form a periodogram without its DC and Nyquist bins. A white + 1/f fit by Whittle's likelihood gives the density at 10 kHz. Neither part may be negative, so a fit that would need one is refitted with the other alone. The standard error comes from the Fisher information. The density is divided by the measured gain with the integration's sinc. The run fails when the transient and the `.noise` figure differ by more than three standard errors. Each corner has a fixed seed (11 to 18), which the bench prints.

Three details of ngspice-45 shaped the sources:
- `trnoise` draws a new sequence on every run whatever `setseed` or the `seed` option say; two runs at tt read 52.9 and 53.5 fA/rtHz. The bench therefore builds the amplifier's noise from `trrandom` steps held for 47 ns, whose low-frequency density 2 sigma^2 T is that of `trnoise` with the same step, and which repeat under a fixed seed.
- A `trrandom` with a delay stopped the run with "timestep too small" at its third step. The reset steps therefore fall at multiples of the period, in mid-integration, and the next reset samples them.
- A noise step on the clocks' 2 us grid stopped the run at a clock edge, hence 47 ns.

| Corner | `.noise` figure (fA/rtHz) | Transient (fA/rtHz) | Standard error | Difference in errors |
|---|---|---|---|---|
| tt | 54.3 | 56.1 | 6.4 | +0.3 |
| tt_low | 54.3 | 50.3 | 3.9 | -1.0 |
| ss_cold | 47.8 | 45.4 | 3.6 | -0.7 |
| ff_hot | 67.4 | 61.8 | 4.8 | -1.2 |
| ss_hot | 65.5 | 63.4 | 5.0 | -0.4 |
| ff_cold | 47.7 | 47.4 | 3.7 | -0.1 |
| sf_cold | 48.0 | 46.0 | 3.6 | -0.5 |
| fs_hot | 71.3 | 65.0 | 5.6 | -1.1 |

These are from the run of the results table above (`signoff run signoff/tia.toml`, 2026-12-25). The transient does not depend on the referral. Every corner agrees within three errors. The transient reads lower at seven corners of eight, by 4.2 % on average over the eight (4.7 % with 30 fF on the boosters), so a bias of that size in the folding or the sources is not ruled out. A transient of 520 us took about 90 s on one core.

## Checks of the bench

`tests/test_noise_bench.py`, with the Read column from its run of 2026-12-25 on the design with 30 fF on the boosters:

| Case | Expected | Read |
|---|---|---|
| a white floor through 1 MHz sampled at 500 kHz | pi f_cl T_s, within 2 % | within 2 % |
| reset charge, C_F = node = 0.5 pF, 27 C and 125 C | 32.37 and 37.28 fA/rtHz within 2 % | within 2 % |
| the referral, given the equations' noise gain node/C_F, against `odelta.noise.capacitive` at 27 C and 125 C | equal to 1e-9 | equal |
| the referral against the static integrator at tt: the bench's integration-phase circuit with no clock, its `.noise` output spectrum fitted and folded without the probe's transfer | the amplifier part within 1 % | 46.657 against 46.625 fA/rtHz (node/C_F gives 3.7 % high) |
| the reset part against `odelta.noise.capacitive` fed the sizer's C_F at the bench's code, C_IN, C_P and lag, at tt | within 5 % | 34.76 against 35.49 fA/rtHz |
| C_F at the bench's code against the sizer, at tt | within 5 % | 458.14 fF against 458.14 |
| the pair's gates in the node run against the sizer's C_IN, at tt | within 20 % | 13.94 against 13.96 fF |
| the node less C_F against the sizer's C_IN + C_P, at tt | within 20 % | 22.49 against 52.88 fF, listed miss |
| the transfer of the probe between two points of the response, a frequency outside it, a zero | log interpolation exact, the others fail | as expected |
| the operating-point error, unequal node errors in both orders | the larger | the larger |
| the judging at 9.9 and 10.1 mV, and at 2.9 and 3.1 standard errors either side | passes, fails | as expected |
| the judging with a figure that is not a finite number, or a standard error of zero | fails | fails |
| synthetic records, three seeds each of white, white + 1/f and mostly 1/f | the 10 kHz density within three standard errors | all nine |
| transient with the reset sources alone, on an ideal integrator of C_F = 0.5 pF with C_IN + C_P = 0 and 0.3 pF | per-side variance kT (C_F + C_IN + C_P)/C_F^2 within three times the scatter of 256 samples | both |
| static case: the sized amplifier at tt with 10 Mohm (noiseless) in the DC path across each C_F and no clock, the bench's noise sources at its inputs for 1 ms, input-referred through the `.ac` transfer | the `.noise` density at 10 kHz within 15 % | 138.6 nV/rtHz (standard error 11.6) against 145.4 |
| missing, garbled, short or unsorted outputs, a record of the wrong length or ending early, no environment | the script fails | fails |

The ideal integrator of the reset case has no gain while its reset switches conduct. With gain during the falling edge of `rst`, the stand-in moved charge across the switches as they opened and read four times the variance.

The periodogram fit's standard error is taken from the Fisher information at the fitted model. Over 200 synthetic records it is too small when 1/f noise is present: the error of the density scatters 1.2 times its stated size, and 1.5 % to 3.5 % of records fall beyond three errors. Two of the nine written cases (seed 1, both with 1/f) are such records and stay as listed misses. The bench's gate between `.noise` and the transient is therefore stricter than three true errors: it can fail by chance more often than it should, never less.

## Half-width pair

`tests/faults/half_width_pair.patch` draws the input pair at half its sized width in the netlist (and the layout, which reads the same description). Sign-off plants it in a copy and runs the noise bench on it; from the fault's run in the sign-off run of 2026-12-26 on 362f2ca:

| Corner | tt | tt_low | ss_cold | ff_hot | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| clean (fA/rtHz) | 49.7 | 50.2 | 44.0 | 61.8 | 60.6 | 43.6 | 44.7 | 64.3 |
| half-width pair | 52.2 | 52.7 | 46.6 | 65.1 | 63.5 | 46.2 | 47.1 | 68.0 |

The fault raises the noise by 2.4 to 3.7 fA/rtHz at every corner and takes tt, which meets the row on the clean design, past 50 fA/rtHz; the three cold corners stay under it. Sign-off judges the row over all corners, and the clean design misses it at four, so it reports that the fault can catch nothing; the entry stays listed in `signoff/pending` until the clean design meets the row.

A test compares the reset source's size with the integrated `.noise` of the reset-phase network at tt. There the two input nodes' differential noise reads 2kT over 377 fF, against the 481 fF measured by admittance. The kit's on switch gives 27 % more noise power than its conductance would. The case stays as a listed miss (`odelta:miss:reset_noise_against_kt_over_c`), and the bench keeps kT over the measured capacitance.
