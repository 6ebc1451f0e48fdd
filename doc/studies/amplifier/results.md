Written by doc/studies/amplifier/collect.py from the run folders of run.sh (signoff sim runs of 2026-12-25); candidates boosted, plain, quiet, resized, slow, degenerated, degenerated_low, degenerated_centred, degenerated_kit, degenerated_kit_cold, degenerated_kit_bias, degenerated_sized, csboost, csboost_tail, csboost_small.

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
- degenerated, gain at tt: Error: RHS "cmfb_ratio_outside_limit" invalid
- degenerated, gain at ff_hot: Error: RHS "cmfb_ratio_outside_limit" invalid
- degenerated, gain at sf_cold: Error: RHS "cmfb_ratio_outside_limit" invalid
- degenerated, linearity at tt: Error: RHS "cmfb_ratio_outside_limit" invalid
- degenerated, linearity at ss_cold: Error: RHS "cmfb_drift_over_limit" invalid
- degenerated, linearity at ff_hot: Error: RHS "cmfb_ratio_outside_limit" invalid
- degenerated, linearity at ff_cold: Error: RHS "cmfb_drift_over_limit" invalid
- degenerated, linearity at sf_cold: Error: RHS "cmfb_ratio_outside_limit" invalid
- degenerated, current at tt: Error: RHS "cmfb_ratio_outside_limit" invalid
- degenerated, loop at tt: loop: ngspice failed on /work/degen/runs/run_degenerated/build/signoff/tia.sim.loop/spec/loop/tt/state.sp: ['Error: RHS "cmfb_ratio_outside_limit" invalid', 'Error: RHS "cmfb_ratio_outside_limit" invalid']
- degenerated, loop at ff_hot: loop: ngspice failed on /work/degen/runs/run_degenerated/build/signoff/tia.sim.loop/spec/loop/ff_hot/state.sp: ['Error: RHS "cmfb_ratio_outside_limit" invalid', 'Error: RHS "cmfb_ratio_outside_limit" invalid']
- degenerated, loop at ss_hot: loop: pos: xmcascode_na_f0 is out of saturation by 21.1 mV
- degenerated, loop at sf_cold: loop: ngspice failed on /work/degen/runs/run_degenerated/build/signoff/tia.sim.loop/spec/loop/sf_cold/state.sp: ['Error: RHS "cmfb_ratio_outside_limit" invalid']
- degenerated, loop at fs_hot: loop: pos: xmcascode_na_f0 is out of saturation by 20.7 mV
- degenerated, noise at tt: noise: ngspice failed on /work/degen/runs/run_degenerated/build/signoff/tia.sim.noise/spec/noise/tt/state.sp: ['Error: RHS "cmfb_ratio_outside_limit" invalid', 'Error: RHS "cmfb_ratio_outside_limit" invalid']
- degenerated, noise at ff_hot: noise: ngspice failed on /work/degen/runs/run_degenerated/build/signoff/tia.sim.noise/spec/noise/ff_hot/state.sp: ['Error: RHS "cmfb_ratio_outside_limit" invalid', 'Error: RHS "cmfb_ratio_outside_limit" invalid']
- degenerated, noise at sf_cold: noise: ngspice failed on /work/degen/runs/run_degenerated/build/signoff/tia.sim.noise/spec/noise/sf_cold/state.sp: ['Error: RHS "cmfb_ratio_outside_limit" invalid']
- degenerated, 1 pF more, gain at sf_cold: Error: RHS "cmfb_ratio_outside_limit" invalid
- degenerated, 1 pF more, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- degenerated, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- degenerated, 1 pF more, linearity at sf_cold: Error: RHS "cmfb_ratio_outside_limit" invalid
- degenerated, 1 pF more, linearity at fs_hot: Error: RHS "span_under_800_mv" invalid
- degenerated, 1 pF more, current at sf_cold: Error: RHS "cmfb_ratio_outside_limit" invalid
- degenerated, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 395.60 mV, more than 4 mV from 400 mV
- degenerated, 1 pF more, loop at ss_cold: loop: the pos full-scale period ends at 387.70 mV, more than 4 mV from 400 mV
- degenerated, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 391.61 mV, more than 4 mV from 400 mV
- degenerated, 1 pF more, loop at ss_hot: loop: the neg full-scale period ends at -395.87 mV, more than 4 mV from -400 mV
- degenerated, 1 pF more, loop at ff_cold: loop: the pos full-scale period ends at 391.37 mV, more than 4 mV from 400 mV
- degenerated, 1 pF more, loop at sf_cold: loop: ngspice failed on /work/degen/runs/run_degenerated_1p/build/signoff/tia.sim.loop/spec/loop/sf_cold/state.sp: ['Error: RHS "cmfb_ratio_outside_limit" invalid']
- degenerated, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 381.21 mV, more than 4 mV from 400 mV
- degenerated, 1 pF more, noise at sf_cold: noise: ngspice failed on /work/degen/runs/run_degenerated_1p/build/signoff/tia.sim.noise/spec/noise/sf_cold/state.sp: ['Error: RHS "cmfb_ratio_outside_limit" invalid']
- degenerated_low, linearity at ss_cold: Error: RHS "cmfb_drift_over_limit" invalid
- degenerated_low, loop at ss_hot: loop: pos: xmcascode_na_f0 is out of saturation by 1.5 mV
- degenerated_low, loop at fs_hot: loop: pos: xmcascode_na_f0 is out of saturation by 1.6 mV
- degenerated_low, 1 pF more, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_low, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_low, 1 pF more, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_low, 1 pF more, linearity at fs_hot: Error: RHS "span_under_800_mv" invalid
- degenerated_low, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 395.31 mV, more than 4 mV from 400 mV
- degenerated_low, 1 pF more, loop at ss_cold: loop: the pos full-scale period ends at 385.83 mV, more than 4 mV from 400 mV
- degenerated_low, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 392.40 mV, more than 4 mV from 400 mV
- degenerated_low, 1 pF more, loop at ss_hot: loop: the neg full-scale period ends at -395.88 mV, more than 4 mV from -400 mV
- degenerated_low, 1 pF more, loop at ff_cold: loop: the pos full-scale period ends at 391.06 mV, more than 4 mV from 400 mV
- degenerated_low, 1 pF more, loop at sf_cold: loop: the pos full-scale period ends at 383.56 mV, more than 4 mV from 400 mV
- degenerated_low, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 383.22 mV, more than 4 mV from 400 mV
- degenerated_centred, linearity at ss_cold: Error: RHS "cmfb_drift_over_limit" invalid
- degenerated_centred, 1 pF more, gain at ss_hot: Error: RHS "cmfb_ratio_undecided" invalid
- degenerated_centred, 1 pF more, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_centred, 1 pF more, linearity at ss_hot: Error: RHS "cmfb_ratio_undecided" invalid
- degenerated_centred, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_centred, 1 pF more, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_centred, 1 pF more, linearity at fs_hot: Error: RHS "span_under_800_mv" invalid
- degenerated_centred, 1 pF more, loop at tt: loop: the neg full-scale period ends at -395.78 mV, more than 4 mV from -400 mV
- degenerated_centred, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 394.02 mV, more than 4 mV from 400 mV
- degenerated_centred, 1 pF more, loop at ss_cold: loop: the pos full-scale period ends at 379.69 mV, more than 4 mV from 400 mV
- degenerated_centred, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 392.50 mV, more than 4 mV from 400 mV
- degenerated_centred, 1 pF more, loop at ss_hot: loop: ngspice failed on /work/degen/runs/run_degenerated_centred_1p/build/signoff/tia.sim.loop/spec/loop/ss_hot/state.sp: ['Error: RHS "cmfb_ratio_undecided" invalid', 'Error: RHS "cmfb_ratio_outside_limit" invalid']
- degenerated_centred, 1 pF more, loop at ff_cold: loop: the pos full-scale period ends at 387.31 mV, more than 4 mV from 400 mV
- degenerated_centred, 1 pF more, loop at sf_cold: loop: the pos full-scale period ends at 376.69 mV, more than 4 mV from 400 mV
- degenerated_centred, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 384.34 mV, more than 4 mV from 400 mV
- degenerated_centred, 1 pF more, noise at ss_hot: noise: ngspice failed on /work/degen/runs/run_degenerated_centred_1p/build/signoff/tia.sim.noise/spec/noise/ss_hot/state.sp: ['Error: RHS "cmfb_ratio_undecided" invalid', 'Error: RHS "cmfb_ratio_outside_limit" invalid']
- degenerated_kit, linearity at ss_cold: Error: RHS "cmfb_drift_over_limit" invalid
- degenerated_kit, loop at tt: loop: the loop gain never falls through unity in the sweep
- degenerated_kit, 1 pF more, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_kit, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_kit, 1 pF more, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_kit, 1 pF more, linearity at fs_hot: Error: RHS "span_under_800_mv" invalid
- degenerated_kit, 1 pF more, loop at tt: loop: the neg full-scale period ends at -395.77 mV, more than 4 mV from -400 mV
- degenerated_kit, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 393.99 mV, more than 4 mV from 400 mV
- degenerated_kit, 1 pF more, loop at ss_cold: loop: the pos full-scale period ends at 378.75 mV, more than 4 mV from 400 mV
- degenerated_kit, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 392.55 mV, more than 4 mV from 400 mV
- degenerated_kit, 1 pF more, loop at ss_hot: loop: the neg full-scale period ends at -395.72 mV, more than 4 mV from -400 mV
- degenerated_kit, 1 pF more, loop at ff_cold: loop: the pos full-scale period ends at 385.68 mV, more than 4 mV from 400 mV
- degenerated_kit, 1 pF more, loop at sf_cold: loop: the pos full-scale period ends at 375.00 mV, more than 4 mV from 400 mV
- degenerated_kit, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 384.06 mV, more than 4 mV from 400 mV
- degenerated_kit_cold, linearity at ss_cold: Error: RHS "cmfb_drift_over_limit" invalid
- degenerated_kit_cold, 1 pF more, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_kit_cold, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_kit_cold, 1 pF more, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_kit_cold, 1 pF more, linearity at fs_hot: Error: RHS "span_under_800_mv" invalid
- degenerated_kit_cold, 1 pF more, loop at tt: loop: the neg full-scale period ends at -395.98 mV, more than 4 mV from -400 mV
- degenerated_kit_cold, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 394.17 mV, more than 4 mV from 400 mV
- degenerated_kit_cold, 1 pF more, loop at ss_cold: loop: the pos full-scale period ends at 379.87 mV, more than 4 mV from 400 mV
- degenerated_kit_cold, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 392.45 mV, more than 4 mV from 400 mV
- degenerated_kit_cold, 1 pF more, loop at ss_hot: loop: the neg full-scale period ends at -395.76 mV, more than 4 mV from -400 mV
- degenerated_kit_cold, 1 pF more, loop at ff_cold: loop: ngspice failed on /work/degenkit/runs/run_degenerated_kit_cold_1p/build/signoff/tia.sim.loop/spec/loop/ff_cold/ac_pos.sp: ['Error: 7.13802e+211, 2 out of range for ^', 'Error: 7.13802e+211, 2 out of range for ^']
- degenerated_kit_cold, 1 pF more, loop at sf_cold: loop: the pos full-scale period ends at 376.97 mV, more than 4 mV from 400 mV
- degenerated_kit_cold, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 383.74 mV, more than 4 mV from 400 mV
- degenerated_kit_bias, 1 pF more, gain at tt: Error: argument out of range for log10
- degenerated_kit_bias, 1 pF more, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_kit_bias, 1 pF more, linearity at ff_hot: Error: RHS "span_under_800_mv" invalid
- degenerated_kit_bias, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_kit_bias, 1 pF more, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_kit_bias, 1 pF more, linearity at fs_hot: Error: RHS "span_under_800_mv" invalid
- degenerated_kit_bias, 1 pF more, loop at tt: loop: the full-scale current is -253.47 nA: the gain at the code is not positive
- degenerated_kit_bias, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 393.32 mV, more than 4 mV from 400 mV
- degenerated_kit_bias, 1 pF more, loop at ss_cold: loop: the pos full-scale period ends at 375.83 mV, more than 4 mV from 400 mV
- degenerated_kit_bias, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 392.47 mV, more than 4 mV from 400 mV
- degenerated_kit_bias, 1 pF more, loop at ss_hot: loop: the pos full-scale period ends at 395.94 mV, more than 4 mV from 400 mV
- degenerated_kit_bias, 1 pF more, loop at ff_cold: loop: ngspice failed on /work/degenkit/runs/run_degenerated_kit_bias_1p/build/signoff/tia.sim.loop/spec/loop/ff_cold/ac_neg.sp: ['Error: 5.28902e+294, 2 out of range for ^', 'Error: 5.28902e+294, 2 out of range for ^']
- degenerated_kit_bias, 1 pF more, loop at sf_cold: loop: the pos full-scale period ends at 372.76 mV, more than 4 mV from 400 mV
- degenerated_kit_bias, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 384.16 mV, more than 4 mV from 400 mV
- degenerated_kit_bias, 1 pF more, noise at tt: noise: ngspice failed on /work/degenkit/runs/run_degenerated_kit_bias_1p/build/signoff/tia.sim.noise/spec/noise/tt/state.sp: ['Error: argument out of range for log10', 'Error: Can\'t evaluate "20 * log10((out2 - out4) / (2 * iin))"']
- degenerated_sized, 1 pF more, linearity at tt_low: Error: RHS "span_under_800_mv" invalid
- degenerated_sized, 1 pF more, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_sized, 1 pF more, linearity at ff_hot: Error: RHS "span_under_800_mv" invalid
- degenerated_sized, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_sized, 1 pF more, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- degenerated_sized, 1 pF more, linearity at fs_hot: Error: RHS "span_under_800_mv" invalid
- degenerated_sized, 1 pF more, loop at tt: loop: the loop gain never falls through unity in the sweep
- degenerated_sized, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 390.94 mV, more than 4 mV from 400 mV
- degenerated_sized, 1 pF more, loop at ss_cold: loop: the loop gain never falls through unity in the sweep
- degenerated_sized, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 391.47 mV, more than 4 mV from 400 mV
- degenerated_sized, 1 pF more, loop at ss_hot: loop: the pos full-scale period ends at 395.54 mV, more than 4 mV from 400 mV
- degenerated_sized, 1 pF more, loop at ff_cold: loop: the pos full-scale period ends at 378.48 mV, more than 4 mV from 400 mV
- degenerated_sized, 1 pF more, loop at sf_cold: loop: the loop gain never falls through unity in the sweep
- degenerated_sized, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 382.43 mV, more than 4 mV from 400 mV
- csboost, loop at ss_cold: loop: pos: xmcascode_na_f0 is out of saturation by 134.0 mV
- csboost, loop at ff_cold: loop: pos: xmcascode_na_f0 is out of saturation by 25.5 mV
- csboost, loop at sf_cold: loop: pos: xmcascode_na_f0 is out of saturation by 13.6 mV
- csboost, 1 pF more, linearity at tt_low: Error: RHS "span_under_800_mv" invalid
- csboost, 1 pF more, linearity at ss_cold: Error: RHS "span_under_800_mv" invalid
- csboost, 1 pF more, linearity at ff_hot: Error: RHS "cmfb_drift_over_limit" invalid
- csboost, 1 pF more, linearity at ss_hot: Error: RHS "cmfb_drift_over_limit" invalid
- csboost, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- csboost, 1 pF more, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- csboost, 1 pF more, linearity at fs_hot: Error: RHS "span_under_800_mv" invalid
- csboost, 1 pF more, loop at tt: loop: the pos full-scale period ends at 394.89 mV, more than 4 mV from 400 mV
- csboost, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 389.69 mV, more than 4 mV from 400 mV
- csboost, 1 pF more, loop at ss_cold: loop: the pos full-scale period ends at -76.45 mV, more than 4 mV from 400 mV
- csboost, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 384.83 mV, more than 4 mV from 400 mV
- csboost, 1 pF more, loop at ss_hot: loop: the pos full-scale period ends at 391.35 mV, more than 4 mV from 400 mV
- csboost, 1 pF more, loop at ff_cold: loop: the pos full-scale period ends at 219.65 mV, more than 4 mV from 400 mV
- csboost, 1 pF more, loop at sf_cold: loop: the pos full-scale period ends at -81.38 mV, more than 4 mV from 400 mV
- csboost, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 389.94 mV, more than 4 mV from 400 mV
- csboost_tail, loop at ss_cold: loop: pos: xmcascode_na_f0 is out of saturation by 114.5 mV
- csboost_tail, loop at ff_cold: loop: pos: xmcascode_na_f0 is out of saturation by 18.3 mV
- csboost_tail, loop at sf_cold: loop: pos: xmcascode_na_f0 is out of saturation by 7.6 mV
- csboost_tail, 1 pF more, linearity at tt_low: Error: RHS "span_under_800_mv" invalid
- csboost_tail, 1 pF more, linearity at ss_cold: Error: argument out of range for log10
- csboost_tail, 1 pF more, linearity at ff_hot: Error: RHS "cmfb_drift_over_limit" invalid
- csboost_tail, 1 pF more, linearity at ss_hot: Error: RHS "cmfb_drift_over_limit" invalid
- csboost_tail, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- csboost_tail, 1 pF more, linearity at sf_cold: Error: RHS "span_under_800_mv" invalid
- csboost_tail, 1 pF more, loop at tt: loop: the neg full-scale period ends at -395.99 mV, more than 4 mV from -400 mV
- csboost_tail, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 392.14 mV, more than 4 mV from 400 mV
- csboost_tail, 1 pF more, loop at ss_cold: loop: the pos full-scale period ends at -77.17 mV, more than 4 mV from 400 mV
- csboost_tail, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 386.98 mV, more than 4 mV from 400 mV
- csboost_tail, 1 pF more, loop at ss_hot: loop: the pos full-scale period ends at 393.34 mV, more than 4 mV from 400 mV
- csboost_tail, 1 pF more, loop at ff_cold: loop: the pos full-scale period ends at 317.83 mV, more than 4 mV from 400 mV
- csboost_tail, 1 pF more, loop at sf_cold: loop: the pos full-scale period ends at -81.35 mV, more than 4 mV from 400 mV
- csboost_tail, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 392.54 mV, more than 4 mV from 400 mV
- csboost_small, loop at ss_cold: loop: pos: xmcascode_na_f0 is out of saturation by 148.7 mV
- csboost_small, loop at ff_cold: loop: pos: xmcascode_na_f0 is out of saturation by 34.5 mV
- csboost_small, loop at sf_cold: loop: pos: xmcascode_na_f0 is out of saturation by 21.5 mV
- csboost_small, 1 pF more, linearity at tt_low: Error: RHS "span_under_800_mv" invalid
- csboost_small, 1 pF more, linearity at ss_cold: Error: argument out of range for log10
- csboost_small, 1 pF more, linearity at ff_hot: Error: RHS "cmfb_drift_over_limit" invalid
- csboost_small, 1 pF more, linearity at ss_hot: Error: RHS "cmfb_drift_over_limit" invalid
- csboost_small, 1 pF more, linearity at ff_cold: Error: RHS "span_under_800_mv" invalid
- csboost_small, 1 pF more, linearity at sf_cold: Error: argument out of range for log10
- csboost_small, 1 pF more, loop at tt_low: loop: the pos full-scale period ends at 393.42 mV, more than 4 mV from 400 mV
- csboost_small, 1 pF more, loop at ss_cold: loop: the pos full-scale period ends at -84.23 mV, more than 4 mV from 400 mV
- csboost_small, 1 pF more, loop at ff_hot: loop: the pos full-scale period ends at 391.26 mV, more than 4 mV from 400 mV
- csboost_small, 1 pF more, loop at ss_hot: loop: the pos full-scale period ends at 395.36 mV, more than 4 mV from 400 mV
- csboost_small, 1 pF more, loop at ff_cold: loop: the pos full-scale period ends at 48.51 mV, more than 4 mV from 400 mV
- csboost_small, 1 pF more, loop at sf_cold: loop: the pos full-scale period ends at -86.42 mV, more than 4 mV from 400 mV
- csboost_small, 1 pF more, loop at fs_hot: loop: the pos full-scale period ends at 392.81 mV, more than 4 mV from 400 mV
