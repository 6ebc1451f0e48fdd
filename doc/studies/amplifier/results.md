Written by doc/studies/amplifier/collect.py from the run folders of run.sh (signoff sim runs of 2026-12-25); candidates boosted, plain, quiet, resized, slow.

| Candidate | Noise, worst (fA/rtHz) | Reset, fixed, aliased at that corner | Loop gain, least (dB) | Phase margin (deg) | Gain (dB) | Nonlinearity (%) | Current (uA) | Saturation (mV) |
|---|---|---|---|---|---|---|---|---|
| boosted | 108.4 (fs_hot) | 40.9, 18.7, 98.7 | 63.9 (fs_hot) | 78.4 (fs_hot) | 137.76 (sf_cold) to 138.01 (tt_low) | 0.082 (fs_hot) | 2.478 (ff_cold) | 6.1 (fs_hot) |
| boosted, 1 pF more | 93.1 (fs_hot) | 42.7 | 64.3 (fs_hot) | 80.8 (fs_hot) | 137.14 (sf_cold) to 138.04 (tt) | 42.563* (ss_cold) | 2.497 (tt) | 8.8 (fs_hot) |
| plain | 65.2 (fs_hot) | 41.4, 17.2, 47.3 | 50.5 (fs_hot) | 85.7 (ff_cold) | 137.70 (sf_cold) to 138.02 (tt_low) | 0.185 (fs_hot) | 2.387 (ff_cold) | 15.6 (ss_hot) |
| plain, 1 pF more | 58.8 (fs_hot) | 44.2 | 51.6* (fs_hot) | 87.7* (ff_hot) | 137.00 (sf_cold) to 138.06 (tt_low) | 5.766* (ss_cold) | 2.417 (tt) | 19.5* (ss_hot) |
| quiet | 63.2 (fs_hot) | 46.9, 13.6, 40.1 | 34.4* (fs_hot) | 83.3* (ff_cold) | 136.78 (fs_hot) to 138.02 (tt_low) | 11.946* (ss_cold) | 2.432 (fs_hot) | -56.4* (ss_hot) |
| quiet, 1 pF more | 63.6 (fs_hot) | 54.6 | 42.9* (fs_hot) | 86.4* (ff_cold) | 135.75 (sf_cold) to 137.83 (ss_hot) | 23.286* (ff_cold) | 2.497 (fs_hot) | -6.4* (ss_hot) |
| resized | 85.8 (fs_hot) | 43.9, 21.0, 70.7 | 60.9 (fs_hot) | 85.3 (fs_hot) | 137.60 (sf_cold) to 138.00 (tt_low) | 0.128 (fs_hot) | 2.484 (tt) | -309.9* (tt_low) |
| resized, 1 pF more | 73.0 (fs_hot) | 47.0 | 61.3* (fs_hot) | 87.6* (fs_hot) | 136.81 (sf_cold) to 137.93 (tt) | 6.205* (ss_cold) | 2.519 (tt) | 4.6* (fs_hot) |
| slow | 71.3 (fs_hot) | 41.7, 22.3, 53.3 | 63.9 (fs_hot) | 87.6 (sf_cold) | 137.70 (sf_cold) to 138.03 (tt_low) | 0.267 (fs_hot) | 2.476 (ff_cold) | 6.1 (fs_hot) |
| slow, 1 pF more | 63.8 (fs_hot) | 44.8 | 65.4* (fs_hot) | 88.7* (sf_cold) | 137.00 (sf_cold) to 138.04 (tt) | 5.582* (ss_cold) | 2.495 (tt) | 11.6* (ss_hot) |

- boosted, 1 pF more, linearity at tt: Error: RHS "cmfb_drift_over_limit" invalid
- boosted, 1 pF more, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- boosted, 1 pF more, linearity at ff_hot: Error: RHS "cmfb_drift_over_limit" invalid
- boosted, 1 pF more, linearity at ss_hot: Error: RHS "cmfb_drift_over_limit" invalid
- boosted, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- boosted, 1 pF more, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- boosted, 1 pF more, linearity at fs_hot: Error: RHS "cmfb_drift_over_limit" invalid
- boosted, 1 pF more, loop at tt_low: loop: the neg full-scale period ends at -395.60 mV, more than 4 mV from -400 mV
- boosted, 1 pF more, loop at ff_cold: loop: the neg full-scale period ends at -395.19 mV, more than 4 mV from -400 mV
- plain, 1 pF more, linearity at tt_low: Error: RHS "span_under_800_mv" invalid
- plain, 1 pF more, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- plain, 1 pF more, linearity at ff_hot: Error: RHS "span_under_800_mv" invalid
- plain, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- plain, 1 pF more, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- plain, 1 pF more, linearity at fs_hot: Error: RHS "span_under_800_mv" invalid
- plain, 1 pF more, loop at tt: loop: the pos full-scale period ends at 395.97 mV, more than 4 mV from 400 mV
- plain, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 392.22 mV, more than 4 mV from 400 mV
- plain, 1 pF more, loop at ss_cold: loop: the pos full-scale period ends at 372.11 mV, more than 4 mV from 400 mV
- plain, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 391.93 mV, more than 4 mV from 400 mV
- plain, 1 pF more, loop at ss_hot: loop: the pos full-scale period ends at 395.25 mV, more than 4 mV from 400 mV
- plain, 1 pF more, loop at ff_cold: loop: the pos full-scale period ends at 388.74 mV, more than 4 mV from 400 mV
- plain, 1 pF more, loop at sf_cold: loop: the pos full-scale period ends at 372.22 mV, more than 4 mV from 400 mV
- plain, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 384.66 mV, more than 4 mV from 400 mV
- quiet, linearity at tt: Error: RHS "span_under_800_mv" invalid
- quiet, linearity at tt_low: Error: RHS "span_under_800_mv" invalid
- quiet, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- quiet, linearity at ff_hot: Error: RHS "span_under_800_mv" invalid
- quiet, linearity at ss_hot: Error: RHS "span_under_800_mv" invalid
- quiet, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- quiet, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- quiet, linearity at fs_hot: Error: RHS "span_under_800_mv" invalid
- quiet, loop at tt: loop: the pos full-scale period ends at 390.64 mV, more than 4 mV from 400 mV
- quiet, loop at tt_low: loop: the pos full-scale period ends at 380.21 mV, more than 4 mV from 400 mV
- quiet, loop at ss_cold: loop: the pos full-scale period ends at 356.97 mV, more than 4 mV from 400 mV
- quiet, loop at ff_hot: loop: the pos full-scale period ends at 375.30 mV, more than 4 mV from 400 mV
- quiet, loop at ss_hot: loop: the pos full-scale period ends at 388.73 mV, more than 4 mV from 400 mV
- quiet, loop at ff_cold: loop: the pos full-scale period ends at 376.14 mV, more than 4 mV from 400 mV
- quiet, loop at sf_cold: loop: the pos full-scale period ends at 357.66 mV, more than 4 mV from 400 mV
- quiet, loop at fs_hot: loop: the pos full-scale period ends at 349.19 mV, more than 4 mV from 400 mV
- quiet, noise at tt_low: noise: the fit gave a negative part: white -4.75e-16, 1/f 6.41e-11
- quiet, noise at ss_cold: noise: ngspice failed on /work/scratch/run_quiet/build/signoff/tia.sim.noise/spec/noise/ss_cold/tran.sp: ['Error: incomplete or empty netlist']
- quiet, 1 pF more, linearity at tt: Error: RHS "span_under_800_mv" invalid
- quiet, 1 pF more, linearity at tt_low: Error: RHS "span_under_800_mv" invalid
- quiet, 1 pF more, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- quiet, 1 pF more, linearity at ff_hot: Error: RHS "span_under_800_mv" invalid
- quiet, 1 pF more, linearity at ss_hot: Error: RHS "span_under_800_mv" invalid
- quiet, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- quiet, 1 pF more, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- quiet, 1 pF more, linearity at fs_hot: Error: RHS "span_under_800_mv" invalid
- quiet, 1 pF more, loop at tt: loop: the pos full-scale period ends at 291.77 mV, more than 4 mV from 400 mV
- quiet, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 287.20 mV, more than 4 mV from 400 mV
- quiet, 1 pF more, loop at ss_cold: loop: the pos full-scale period ends at 261.91 mV, more than 4 mV from 400 mV
- quiet, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 311.00 mV, more than 4 mV from 400 mV
- quiet, 1 pF more, loop at ss_hot: loop: the pos full-scale period ends at 329.49 mV, more than 4 mV from 400 mV
- quiet, 1 pF more, loop at ff_cold: loop: the pos full-scale period ends at 255.37 mV, more than 4 mV from 400 mV
- quiet, 1 pF more, loop at sf_cold: loop: the pos full-scale period ends at 257.08 mV, more than 4 mV from 400 mV
- quiet, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 304.34 mV, more than 4 mV from 400 mV
- quiet, 1 pF more, noise at tt_low: noise: the fit gave a negative part: white -4.49e-16, 1/f 6.63e-11
- resized, linearity at ss_cold: Error: RHS "cmfb_drift_over_limit" invalid
- resized, loop at tt_low: loop: neg: the operating point lies 408.6 mV from the transient state (limit 10 mV)
- resized, noise at sf_cold: noise: the fit gave a negative part: white -3.58e-16, 1/f 6.8e-11
- resized, 1 pF more, linearity at tt_low: Error: RHS "span_under_800_mv" invalid
- resized, 1 pF more, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- resized, 1 pF more, linearity at ff_hot: Error: RHS "span_under_800_mv" invalid
- resized, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- resized, 1 pF more, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- resized, 1 pF more, linearity at fs_hot: Error: RHS "span_under_800_mv" invalid
- resized, 1 pF more, loop at tt: loop: the pos full-scale period ends at 394.91 mV, more than 4 mV from 400 mV
- resized, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 393.89 mV, more than 4 mV from 400 mV
- resized, 1 pF more, loop at ss_cold: loop: the pos full-scale period ends at 388.91 mV, more than 4 mV from 400 mV
- resized, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 393.83 mV, more than 4 mV from 400 mV
- resized, 1 pF more, loop at ss_hot: loop: the pos full-scale period ends at 394.76 mV, more than 4 mV from 400 mV
- resized, 1 pF more, loop at ff_cold: loop: the pos full-scale period ends at 390.40 mV, more than 4 mV from 400 mV
- resized, 1 pF more, loop at sf_cold: loop: the pos full-scale period ends at 387.38 mV, more than 4 mV from 400 mV
- resized, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 391.87 mV, more than 4 mV from 400 mV
- slow, 1 pF more, linearity at tt_low: Error: RHS "span_under_800_mv" invalid
- slow, 1 pF more, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- slow, 1 pF more, linearity at ff_hot: Error: RHS "span_under_800_mv" invalid
- slow, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- slow, 1 pF more, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- slow, 1 pF more, linearity at fs_hot: Error: RHS "span_under_800_mv" invalid
- slow, 1 pF more, loop at tt: loop: the neg full-scale period ends at -395.52 mV, more than 4 mV from -400 mV
- slow, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 393.01 mV, more than 4 mV from 400 mV
- slow, 1 pF more, loop at ss_cold: loop: the pos full-scale period ends at 373.77 mV, more than 4 mV from 400 mV
- slow, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 392.82 mV, more than 4 mV from 400 mV
- slow, 1 pF more, loop at ss_hot: loop: the neg full-scale period ends at -394.74 mV, more than 4 mV from -400 mV
- slow, 1 pF more, loop at ff_cold: loop: the pos full-scale period ends at 389.96 mV, more than 4 mV from 400 mV
- slow, 1 pF more, loop at sf_cold: loop: the pos full-scale period ends at 373.93 mV, more than 4 mV from 400 mV
- slow, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 382.91 mV, more than 4 mV from 400 mV
