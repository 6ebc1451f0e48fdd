Design review table
===================

Four reviews are on record. The first read the plan against the specification and gave eight findings, the second gave four cases, the third read the landed tiler core and gave four more, numbered 9 to 12 as in that review, and the fourth read the sized TIA and its benches (findings 13 to 29, of which the repairs and the findings of the amplifier study are tabled here). A further table holds what we found while drawing the blocks. Each row below names the test or run that shows the case and where it stands in this tree. "Not built" means the part or bench that would show it does not exist yet; such rows are also on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 40

   * - No.
     - Finding
     - Test or run that shows it
     - State
   * - 1
     - A transmission-gate reset switch from a 1.2 V supply cannot settle the output in 10 ns at ss and -40 C.
     - Reset bench at ss_cold and sf_cold (residue below 0.1 % after 10 ns); gain bench with +I, +I, -I, -I.
     - Built on the schematic. ``benches/reset.sp`` at trim code 31 leaves at most 0.019 % at ss_cold and 0.017 % at sf_cold, and 0.040 % at ss_hot, held at 0.1 % by a goal in ``signoff/tia.toml``. ``benches/gain.sp`` prints the difference of the two +I periods, at most 93 uV of a 309 mV output (ss_cold) (sign-off run of 2026-12-25). The leakage check at ff_hot is still the sizer's (26 pA). The extracted TIA is not laid out.
   * - 2
     - No fixed C_F meets the 2 dB gain window, because the MIM moves by +14.2 % and -13.1 % and the integration lag adds 5 % to 13 %.
     - MIM unit at the cap high and cap low corners against a hand calculation from the kit's parameters; gain bench at ss_cold, ff_hot and ff_cold with the trim code printed; extra-unit fault at tt.
     - Partly built. ``tests/test_mim_model.py`` runs the unit at tt, cap high and cap low in ngspice against the model's own formula. ``cf_bank`` carries a five-bit switched trim, and the ``cf_trim_*`` rows of ``signoff/tia.toml`` check its coverage on the extracted layout at every corner. ``benches/gain.sp`` searches the code at 27 C at every corner and prints it; on the schematic the gain reads 137.76 dB to 138.01 dB, with code 0 at the three cap-high corners and 29 or 30 at the cap-low ones (sign-off run of 2026-12-25). The extra-unit fault is not built, because it is planted in the tiler and only the extracted TIA can show it.
   * - 3
     - Reset noise is kT (C_F + C_IN + C_P), not kT C_F.
     - Transient of the reset sources alone at C_IN + C_P = 0 and 0.3 pF; reset source size against integrated ``.noise``; noise bench at ff_hot and ss_hot.
     - Partly built. ``benches/noise.py`` takes kT times the input node's whole capacitance, measured by admittance in the reset phase (477 fF to 490 fF), and reads 40.8 and 40.6 fA/rtHz of reset charge at ff_hot and ss_hot (2026-12-25). Against the integrated ``.noise`` of the reset-phase network the size misses by 27 % in power (a listed miss, see the noise note). ``tests/test_noise_bench.py`` runs the reset sources alone on an ideal integrator at C_IN + C_P = 0 and 0.3 pF and reads kT (C_F + C_IN + C_P)/C_F^2 within the scatter of 256 samples.
   * - 4
     - The loop and noise benches have no valid operating point in the integration phase.
     - Loop and noise benches print their operating point at every corner and fail beyond 10 mV from the transient state or with a device out of saturation.
     - Partly built. ``benches/loop.py`` adds DC-only paths (inductors in place of the plan's resistors, which the switches' leakage would outweigh) and prints its operating point at every corner: at most 0.74 mV from the transient state, least saturation margin 15.3 mV at fs_hot (sign-off run of 2026-12-25). ``benches/noise.py`` uses the same paths and fails the same way beyond 10 mV; it read at most 0.77 mV.
   * - 5
     - A half-width input pair may move the noise too little to fail the noise row.
     - Noise bench at tt and the hot corners, clean and with the fault.
     - Partly built. ``tests/faults/half_width_pair.patch`` exists and, run on a copy outside sign-off, moves the noise by 3 to 4 fA/rtHz at most corners (2026-12-25). The row fails on the clean design at every corner (52.2 to 131.0 fA/rtHz), so sign-off reports that the fault can catch nothing; it is listed in ``signoff/pending``.
   * - 6
     - A sizer that stops on an unmet row leaves nothing to draw or sign off.
     - Unreachable limit still writes a design; missing table exits non-zero naming the file; a point with no solution counts as a miss.
     - Partly built. ``tests/test_sizing.py`` puts a limit just past the sized design and finds the design written with the miss listed, and a missing table raises an error naming the file. ``odelta predict``, whose points count as misses when they do not size, is not built.
   * - 7
     - gm/gds read at 0.6 V overstates the loop gain at 1.2 V.
     - Loop bench at ff_hot and fs_hot; the sizer's A_0 against an open-loop ``.ac`` of the schematic.
     - Built on the schematic. The loop probe read 59.9 dB at fs_hot and 64.0 dB at ff_hot on the unboosted design, and 75.5 dB and 79.3 dB with the NMOS cascodes boosted (sign-off runs of 2026-12-25). ``tests/test_sizing.py`` runs ``ota`` open-loop at tt, 1.8 V, and reads 87.5 dB of A_0 against the sizer's 87.3 dB at the centre of the swing. The extracted TIA is not laid out.
   * - 8
     - The CI budget left out the noise transients.
     - Timed noise bench on the extracted TIA at tt; ``make check`` timed on two cores.
     - Partly built. Every stage of ``.ci/run`` and ``make check`` prints its elapsed time. No noise bench exists yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 40

   * - No.
     - Case
     - Test or run that shows it
     - State
   * - 1
     - The noise budget refers noise through 2T/C_F and ignores the lag. At a hot corner with 13 % lag, C_F trimmed to 0.456 pF and C_IN + C_P = 0.1 pF, the reset part alone is 45 fA/rtHz (sqrt(2 kT (C_F + C_IN + C_P)) / (2 (T - tau)) over a 250 kHz band), leaving about 21 fA/rtHz for the amplifier. Aliased white noise into 1 pF does not fall with g_m.
     - The noise equations and the sizer, at the hot corners with the lag of the sized design.
     - Not built. The rule (refer through 2 (T - tau), alias with the load-limited bandwidth) is in the pending rows of the noise equations and the sizer.
   * - 2
     - One fixed-seed 256-period transient scatters by about 8 % in density at 10 kHz, so it can pass a 54 fA/rtHz design or fail a 48 fA/rtHz one.
     - The noise bench, with its row figure taken from ``.noise`` folded over the 500 kHz aliases plus the reset charge, and the transient kept as a cross-check within its standard error.
     - Not built. The rule is in the pending row of the noise figure. The case holds and is worse than stated. ``doc/studies/periodogram_scatter.py`` draws 2000 seeded records of white plus 1/f noise (corner assumed at 2 kHz) at 500 kHz, fits A + B/f over the 127 bins of each 256-sample periodogram and reads the density at 10 kHz. Its run of 2026-12-24 gave a scatter of 11 % to 15 % in density for the three fits tried (Cramer-Rao bound 20.6 % in power). A 54 fA/rtHz design read below 50 for 20 % to 26 % of seeds, and a 48 fA/rtHz design read above 50 for 33 % to 46 %.
   * - 3
     - A noise bench left at trim code 0 sees too small a C_F at the hot corners and reads low.
     - Every ``tia`` bench uses the code from the 27 C search for its corner and prints it.
     - Not built. The rule is in the pending rows of the noise, loop and phase-margin figures.
   * - 4
     - Four fixed 125 fF units are 571 fF at cap high, 136.9 dB before any lag, and the trim can only add capacitance.
     - ``tests/test_cf_trim_bench.py`` runs the ``cf_trim`` bench at cap high on the plan's four 7.76 um units and reads 136.87 dB. The ``cf_trim_code0`` and ``cf_trim_code31`` rows run the same bench on the extracted ``cf_bank`` at every corner.
     - Fixed. Each side is four 7.01 um units (102.5 fF each from the model at tt) and a five-bit trim of 124 fF in 4 fF steps. In the sign-off run of 2026-12-24 (``signoff run signoff/tia.toml`` on this tree, with the switched trim of the third review's case 9), the extracted side holds 428.8 fF at code 0 at tt, 18.7 fF above the model's 410.1 fF for four units, and 558.6 fF at code 31. Code 0 gives an ideal 138.23 dB at the cap high corners and code 31 gives 138.28 dB at the cap low corners, so the trim reaches 138 dB at 27 C everywhere when the lag is below 2.7 % at cap high and above 5 % at cap low. With the plan's 9 % lag at 27 C, a cap high die stops at code 0 near 137.4 dB, inside the row but 0.6 dB under its centre. The table of what we found while drawing says why the fixed part was not made smaller.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 40

   * - No.
     - Case
     - Test or run that shows it
     - State
   * - 9
     - Each trim capacitor had its plate on the input node and was switched at its other plate, so an off bit hung from the virtual ground. At tt the 27 C search leaves about 97 fF of the 124 fF trim off, and at the cap high corners all of it, which raises the reset part of the noise and the amplifier's noise gain.
     - ``tests/test_cf_bank.py`` refuses a trim capacitor on ``ina`` or ``inb``. The ``cf_input_load_code0`` and ``cf_input_load_code31`` rows of ``signoff/tia.toml`` measure, on the extracted bank at every corner, what each input node carries besides its own C_F with the inputs in antiphase, at most 30 fF. ``tests/test_cf_trim_bench.py`` checks that figure against a known capacitor on either side and between the sides.
     - Fixed. Each trim capacitor now hangs from the output (top plate on a switched node, bottom plate on ``out*``). A series ``nfet_01v8_lvt`` of 0.42/0.15 um joins the node to the input when the bit is set, and a return switch of the same size ties it to ``vcmi`` when the bit is clear. In the sign-off run of 2026-12-24 the input load is 18.1 fF to 18.6 fF at code 0 and 25.6 fF to 27.1 fF at code 31, most of it the array's own wiring. On the schematic the switches alone give 0.73 fF and 4.2 fF at tt. The bank as first drawn, extracted from the previous commit and driven in phase by a one-off deck at tt, put 137.7 fF on each input node at code 0. The cf_trim figures moved by at most 0.01 dB. The sizer must count this load in C_P; its pending row says so.
   * - 10
     - The extra-unit fault was judged at tt only. The gain row is simulated at every corner, and at the three cap high corners code 0 is the least C_F that the trim can give.
     - ``tests/test_cf_trim_bench.py`` runs the ``cf_trim`` bench at ss_cold (ss transistors, cap high, -40 C) on a stand-in with five fixed 7.01 um units per side.
     - Corrected in the row. The stand-in reads 136.63 dB at code 0, the model's hand calculation gives the same within 0.01 dB, and scaling the extracted code 0 capacitance of the sign-off run of 2026-12-24 (488.2 fF for four units at ss_cold) by 5/4 gives about 136.3 dB. Both lie below 137 dB before any lag, so the fault fails the gain row at ss_cold, ff_cold and sf_cold whatever the lag. The fault itself waits for the gain bench.
   * - 11
     - ``odelta/layout/readback.py`` compared the devices of a GDS with the netlist, which is what sign-off's lvs item does.
     - Sign-off's lvs item on both cells.
     - Fixed. The module and its tests are removed. The own layout check, when built, reads only array geometry.
   * - 12
     - ``signoff/pending`` held a wildcard row that would cover any listed miss.
     - The pending list that CI prints.
     - Fixed. The row is removed. A real miss will get a row of its own with its figure.

Review of the sized TIA and its benches
---------------------------------------

The review ran a clean clone of 37ba98c and read the benches against the plan, ran them at chosen states, checked three device points against ngspice, tried the command line with bad inputs and read every test file. Findings 13, 14, 21 and 23 to 27 change the plan and are on ``signoff/pending`` for the issues that follow; the rows below are the repairs made in this tree. Figures are from ``signoff run signoff/tia.toml`` of 2026-12-25 on 39aa97d, the tree of these repairs, on the schematic, unless a row names another run; the amplifier study below has since changed the design.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 40

   * - No.
     - Case
     - Test or run that shows it
     - State
   * - 15
     - The loop probe read only the state of a period with no input. From the end of a full-scale period the same probe read 59.3 dB at fs_hot and 69.2 dB at ss_hot, with an NMOS cascode out of saturation, against 75.5 and 83.3 dB reported.
     - ``benches/loop.py`` at all eight corners, printing the ``zero``, ``pos`` and ``neg`` runs, each with its operating-point check against its own transient state. ``tests/test_loop_bench.py``: each run judged at 10 mV and at zero saturation margin, a full-scale period that ends short of 400 mV, and the least of three in every order.
     - Fixed in the bench; the row misses at fs_hot. In the sign-off run of 2026-12-25 on this tree the least of three runs is 63.89 dB at fs_hot (``neg``; 76.59 dB at zero input), with ``xmcascode_nb_f0`` 6.1 mV inside saturation, and 72.75 dB at ss_hot; the other corners meet it, worst 70.61 dB at ff_hot. With the gain deck's previous CMFB start (finding 18), which left the output common mode 18 mV low at fs_hot, the same bench read 60.35 dB at fs_hot and 69.99 dB at ss_hot with ``xmcascode_na_f0`` 9.97 mV and 14.71 mV out of saturation, and exited 1 at both (signoff sim of 2026-12-25); the previous deck on this tree's netlists reads the same at fs_hot. Phase margin is least in the ``zero`` run at every corner, worst 78.4 degrees at fs_hot. The row stands on ``signoff/pending`` with these figures.
   * - 16
     - The noise bench scaled the amplifier's density by the whole input node over C_F (1.049 at tt), while its source sits between the node and the pair's gates, so the transfer is (C_F + C_P)/C_F (1.012). The amplifier term read 3.7 % to 6.8 % high.
     - ``tests/test_noise_bench.py``: the static integrator's own ``.noise`` output spectrum, fitted and folded, against the bench's referral at tt, within 1 %.
     - Fixed. ``benches/noise.py`` measures the probe source's transfer to the output and refers through it. The static case agrees within 0.07 % at tt. In the sign-off run of 2026-12-25 the row reads 51.1 fA/rtHz at ff_cold to 108.4 at fs_hot (tt 58.2) and still misses at every corner. The fs_hot static case was not run.
   * - 17
     - The linearity deck set its input currents from 138.02 dB, so its end points spanned 775.6 mV at sf_cold and would span 711 mV on a 137 dB die.
     - ``benches/linearity.sp`` scales the currents from the gain it measures at the chosen code and prints ``span_mv``. ``tests/test_benches.py``: 800.1 mV passes, 799.9 mV fails, a missing input fails.
     - Fixed. The span reads 801.8 mV to 802.2 mV at the eight corners, and the nonlinearity 0.050 % to 0.082 % (worst fs_hot).
   * - 18
     - The CMFB start was accepted without a check; at ff_cold its three samples gave a ratio of 1.60, and a 60-period run settled 1.1 mV away on the other side.
     - Each of the gain, linearity, current and reset decks prints ``cmfb_rho``, ``cmfb_step_uv`` and ``cmfb_drift_mv`` and fails outside its limits (``doc/benches.md``, Common-mode feedback state). ``tests/test_benches.py``: each limit with a case just inside and just past it, and a stand-in whose control node relaxes by 0.94 and 0.96 a period.
     - Fixed. The ratio of 1.60 came from the first period after the start; the estimate now uses periods 2, 5 and 8, and reads 0.850 to 0.885. The drift limits are 10 mV (gain), 1.4 mV (linearity), 5 mV (current) and 3 mV (reset), each with its reason in the benches note.
   * - 19
     - The current row left out ``vcmo`` and ``vcmi``; ``vcmo`` delivers tens of nA at each reset.
     - ``benches/current.sp`` prints ``ivcmo_ua`` and ``ivcmi_ua`` and adds both to ``idd_ua``. ``tests/test_benches.py``: the sum of the parts, and ``ivcmo_ua`` at tt against a hand calculation of the charge that C_L, C_F in series with the input node, and C_C take at each reset, within 10 %.
     - Fixed. ``vcmo`` reads 21.6 nA to 47.0 nA (30.9 nA at tt against 31.8 nA from a hand calculation). The row reads 2.209 uA to 2.478 uA and holds at every corner, with 22 nA to spare at ff_cold and 28 nA at tt. The review's 12 nA at tt came from the old start, which inflated ``vcmo``.
   * - 20
     - The tables were built without ``ngbehavior=hsa``, which sign-off uses; at L = 0.6 um ``nfet_03v3_nvt`` held the other bin, and between 0.6 and 0.74 um the tables blended across a 90 mV threshold step.
     - ``tests/test_tables.py``: both sides of the ``nfet_03v3_nvt`` bin edge at 0.6 um and 0.61 um against ngspice in sign-off's mode within 3 %; a point between grid points of each device against ngspice; a length between two model bins refused. ``tests/test_characterise.py``: a run outside that mode, or a bin other than the mode's rule, fails.
     - Fixed. The sweeps run in sign-off's mode, both sides of every bin edge are sampled, and a lookup never blends across an edge. The lookup reads 33.13 against 33.04 uA from ngspice at 0.61 um. The sizer picks the same design; three bias lengths move from 20 um to 19.99 um.
   * - 22
     - Unknown specification keys were accepted; a damaged table, ``--freq 0``, ``--cin inf`` and a missing design ended in a traceback, nan or half a result; the limits path was read from the working folder.
     - ``tests/test_cli.py``, ``tests/test_sizing.py``, ``tests/test_tables.py`` and ``tests/test_characterise.py``: a case of each, which must fail with its message and leave nothing written, and an interrupted ``odelta characterise`` that must leave no scratch folder.
     - Fixed. The limits path is now resolved from the specification's folder.
   * - 28
     - A random draw of eight faults (seed 20261225) into the committed netlists failed no row at tt or fs_hot. Four were in ``cells/ota.spice``, which no bench reads.
     - The pending list that CI prints.
     - Listed. Each survivor has its own ``odelta:miss:draw_*`` row with its figure. The netlists were not changed for this finding; the next draw plants into the cell descriptions.
   * - 29
     - Seven tests could not fail or held too little: two checked only what their fixture required, one held the node to 10 %, one the gain to 10 % against a 7.8 % lag, one the loop gain to 2 dB against a 0.95 dB feedback factor, the interpolation test read only at midpoints, and the centroid test used a pattern with no offset.
     - The tests themselves: the noise parts against the noise equations and the judging at 10.1 mV and 3.1 errors; the loop runs judged at 10.1 mV and -0.1 mV of margin; the node less C_F against the sizer's C_IN + C_P within 20 %; the lag that the gain implies within 25 % of the sizer's; the loop gain within 0.8 dB; a quarter-step read against the geometric blend; an AB/AB/BA pattern just inside and just past the grid step.
     - Fixed, with one miss. The node less C_F reads 22.49 fF at tt against the sizer's 52.88 fF, so the test stands as an expected failure and ``odelta:miss:node_against_the_sizer`` lists it. The pair's gates agree (13.94 against 13.96 fF); the rest is the extracted bank's input load and wiring that the sizer counts and the schematic does not carry. The review's mutations, applied to a copy of this tree (2026-12-25): the weights swapped in ``_bracket`` fail seven table tests, the quarter-step test among them; a centroid tolerance of 0.9 um fails both cases just past the grid step; C_IN dropped from the capacitive noise equation fails five noise-equation tests.

Review of the changed plan and the amplifier study
--------------------------------------------------

Findings 13 and 14 came from the review's lever study, and 23 to 27 from the review of the changed plan. Each is shown by the amplifier study (``doc/sizing.md``, Amplifier study): five amplifiers, and ten variants of the slow design, through the gain, linearity, current, loop and noise benches at all eight corners, each also with 1 pF more per output (``signoff sim`` runs of 2026-12-25 on the benches of 39aa97d, 3acd40e, 7498243, 7209036 and 6eeb4d3). No candidate meets the noise row and the loop-gain row together. The slow design (the boosted design with its boosters slowed by 3 pF and shorted in reset) was adopted first; the degenerated design, its sinks and the nfets on ``ibias`` over ``res_xhigh_po_0p35`` resistors, has the least worst-corner miss among the candidates whose runs pass their benches' checks and is now adopted as the sizer draws it (``odelta/topologies/degenerated_folded_cascode.toml``). By the calculation in ``doc/sizing.md`` no folded cascode with this pair, this ``vcmi`` and transistor sinks reaches the noise row at fs_hot, and a resistor sink gains back less than the bound allows, since the boosters' noise then reaches the output through the folding node (``doc/sizing.md``, Why the noise row is out of reach at fs_hot). Every row below is open on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 40

   * - No.
     - Case
     - Test or run that shows it
     - State
   * - 13
     - The gain boosters set a noise floor above the row.
     - The study's runs of the landed, boosted design. ``tests/test_noise_bench.py``: the per-device ``.noise`` at 10 kHz of the noise bench's integration-phase deck at fs_hot, its five largest groups against the sizer's split within 30 %.
     - Shown, open. The boosters carry 72 % of the output noise power at 10 kHz at fs_hot and 79 % at 300 kHz, and the row reads 108.4 fA/rtHz there. Without them it reads 65.2 (plain) and 63.2 (quiet), still above the row, with the loop gain at fs_hot down to 50.5 and 34.4 dB. Slowed by 3 pF on each booster output, the boosters' noise leaves the loop's band and the adopted design reads 47.7 to 71.3 fA/rtHz, meeting the row at the three cold corners, with the boosters still at 54 % of the noise power at 10 kHz at fs_hot. The sizer now counts the boosters' noise through their band and lies within -4.9 % to +3.6 % of the bench; its split at fs_hot gives the boosters 38 % against the bench's 54 %, a listed miss (``odelta:miss:sizer_split_fs_hot``). One nfet common-source booster per side (``csboost``, three sizes) takes the boosters' share at fs_hot to 17 % and the row there to 65.0 fA/rtHz at best, but holds the folding node at its own V_GS, and the NMOS cascodes leave saturation at the cold corners. Sinks degenerated by ideal resistors (``degenerated_centred``) read 63.4 fA/rtHz at fs_hot and meet the row at five corners; there the boosters carry 61 % of the noise power at 10 kHz. The adopted design, the same with kit resistors as the sizer draws it (``degenerated_sized``), reads 43.7 to 64.4 fA/rtHz, meets the row at tt and the three cold corners and misses it by 0.27 at tt_low; at fs_hot the noise bench's per-device ``.noise`` gives the boosters 56.2 % of the noise power at 10 kHz and the sizer 64.0 %, and the test's five largest groups now lie within 30 % (pair 18.7 against 17.5 %).
   * - 14
     - Output load trades noise for lag, and the trim runs out at the cap-high cold corners.
     - Each candidate again with 1 pF of ``cap_mim_m3_1`` more per output; the gain bench at ss_cold, ff_cold and sf_cold prints the code.
     - Shown, open. 1 pF more takes the plain design from 65.2 to 58.8 fA/rtHz at fs_hot and its gain at code 0 from 137.70 to 137.00 dB at sf_cold (137.04 at ss_cold, 137.15 at ff_cold); the boosted design falls to 137.14 dB at ss_cold and sf_cold, and the adopted degenerated design from 64.4 to 58.7 fA/rtHz at fs_hot and to 136.87 dB at sf_cold. The linearity deck's span falls below 800 mV at the cold corners with the extra load in every candidate.
   * - 23
     - The gain budget gave a bank that cannot reach the row at the cap-high cold corners.
     - The gain bench at ss_cold, ff_cold and sf_cold, code and gain printed, for each candidate. The gain bench prints no lag; the noise bench's closed-loop bandwidth stands in for it.
     - Open. The adopted degenerated design reads 137.68, 137.75 and 137.64 dB at code 0 at ss_cold, ff_cold and sf_cold (``signoff sim`` runs of ``degenerated_sized``, 2026-12-25), against 137.72, 137.79 and 137.70 dB for the slow design before it, whose lag was 185, 170 and 189 ns (from the gain and the sizer's C_F at code 0, 8.6 % to 9.5 % of T), inside the 11 % that code 0 allows. With 30 fF on the boosters it read 137.77, 137.83 and 137.76 dB. The other candidates read 137.60 dB to 137.89 dB there with the bench's 1 pF, and 135.75 dB (quiet at sf_cold) to 137.28 dB with 1 pF more. The degenerated design reads 0.04 to 0.06 dB less at code 0 there, so its lag is a little longer, and code 0 still meets the row with 0.64 dB to spare; the bank's fixed part and range stay.
   * - 21
     - The sizer sized only its own specification: a limits file with one corner crashed it, 85 C was refused, C_F and the sensor's C_IN could not be set, and the current budget judged a design without changing its currents.
     - ``tests/test_point.py``: a one-corner point; a point at 85 C characterised once and read again; an unknown process named in the error; the gain target against 2T/C_F as the test computes it, at two points; a budget just below and just above the least current the split reaches; a 0.3 pF sensor's reset part against kT (C_F + C_IN + C_P) at the sizer's lag; the bank's fixed units at a lag just inside and just past their limit; a point that cannot be sized marked as failed.
     - Fixed. ``[point]`` of the specification holds C_F, the sensor's C_IN and leakage, the budget and corners of the team's own (``doc/sizing.md``, A sensor team's point); the specification's point sizes to the committed ``cells/`` byte for byte. A point whose bank differs from the drawn 4-unit bank is netlisted as a schematic for the benches and not laid out.
   * - 24
     - A second stage carries the last period across the reset through its Miller capacitor.
     - The outputs 100 ns after the reset's release after a period at each full scale; not run.
     - Open. The two-stage candidate is not built; ``doc/sizing.md`` gives its levels and current, calculated from the tables.
   * - 25
     - A second stage's first-stage common mode is free.
     - The common-mode loop's probe and the operating point under mismatch; not run.
     - Open. The loop and noise benches' DC paths hold only the output common mode, so a first-stage loop needs its own path in them first.
   * - 26
     - A second stage misses phase margin or current.
     - The study's row for that candidate; not run.
     - Open. Calculated from the tables at 125 C, the current fits (2.35 uA with 2 x 0.4 uA in the second stage), but the first-stage output must sit at the nfet stage's gate, 0.345 V at ff_hot, which leaves the folded first stage's sinks near weak inversion and noisy.
   * - 27
     - Part of the noise does not fall with bandwidth.
     - Each candidate at two loads; the amplifier's noise power fitted as a + b f_cl through them at the worst corner. ``tests/test_noise_bench.py``: the sizer's three parts against the bench at tt within 20 %.
     - Shown, open. At fs_hot the fixed part is 18.7 (boosted), 17.2 (plain), 13.6 (quiet), 21.0 (resized) and 22.3 (slow) fA/rtHz and the aliased part 98.7, 47.3, 40.1, 70.7 and 53.3, beside a reset part of 40.9 to 46.9. The adopted degenerated design reads 18.3 fixed and 45.7 aliased beside a reset part of 41.5 (``degenerated_sized``). At tt the sizer's reset and aliased parts lie within 20 % of the bench's (35.66 against 34.92 and 30.29 against 31.95 fA/rtHz), and its fixed part does not: 22.76 against 15.40, a listed miss (``odelta:miss:sizer_fixed_part_tt``). On the slow design the three parts held: reset 35.63 against 34.83, fixed 20.70 against 17.75, aliased 37.72 against 37.62. On the design with 30 fF, before the boosters' band was counted, the fixed and aliased parts lay 20.06 % and 20.003 % above.

Found while drawing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 40

   * - No.
     - Case
     - Test or run that shows it
     - State
   * - 1
     - With four fixed units, a trim that reaches 138 dB at cap high and an extra-unit fault that fails the gain row at tt cannot both hold. Cap high lowers the gain by 1.13 dB on the extracted bank, so the fault must cost more than 2.13 dB to fall below 137 dB from a die that reaches 138 dB there. That needs one unit to exceed 28 % of the code 0 capacitance, and four units give at most 25 %. On the drawn bank (428 fF at tt, code 0) one unit of about 107 fF costs 1.94 dB, so the fault fails the gain row at tt only when the lag there exceeds 4.8 %.
     - Figures from the ``cf_trim`` rows of the sign-off run of 2026-12-24 and a hand calculation from them. The gain bench at tt with the extra-unit fault and at the cap high corners will show it.
     - Stands for tt only. The third review (case 10) showed that the fault is caught at the cap high corners whatever the lag, so the trade no longer decides whether the fault is caught. Either side of it gives up about 0.2 dB, and the bank is left as drawn until the sizer sets the lag.
   * - 2
     - The return switches of the two sides sit on opposite sides of the array, and both outputs leave across a dummy row in met2, so no met1 or met2 path inside the guard ring joins the two ``vcmi`` pieces. Two pieces of one port fail lvs as an open port.
     - Sign-off's lvs item on ``cf_bank``.
     - Fixed. A met5 wire over the bottom dummy row joins both ``vcmi`` buses and carries the port's label.
   * - 3
     - The loop probe read ff_hot at 70.59 dB (75e57c9) short of the settled state, on the schematic bank, without wiring.
     - ``benches/loop.py``, ``tests/test_loop_bench.py``: 100 settling periods, ``settle_uv``, extracted bank, 10 fF.
     - Fixed; 8 um PMOS cascodes: 71.98 dB (362f2ca).
