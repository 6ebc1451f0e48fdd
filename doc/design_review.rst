Design review table
===================

The plan was read against the specification twice before any block was drawn. The first reading gave eight findings; the second gave four cases. Each row below names the test or run that shows the case and where it stands in this tree. "Not built" means the part or bench that would show it does not exist yet; such rows are also on ``signoff/pending``.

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
     - Not built. The switches, the TIA and both benches do not exist yet.
   * - 2
     - No fixed C_F meets the 2 dB gain window, because the MIM moves by +14.2 % and -13.1 % and the integration lag adds 5 % to 13 %.
     - MIM unit at the cap high and cap low corners against a hand calculation from the kit's parameters; gain bench at ss_cold, ff_hot and ff_cold with the trim code printed; extra-unit fault at tt.
     - Partly built. ``tests/test_mim_model.py`` runs the unit at tt, cap high and cap low in ngspice against the model's own formula. ``cf_bank`` carries a five-bit trim, and the ``cf_trim_*`` rows of ``signoff/tia.toml`` check its coverage on the extracted layout at every corner. The gain bench and the fault are not built.
   * - 3
     - Reset noise is kT (C_F + C_IN + C_P), not kT C_F.
     - Transient of the reset sources alone at C_IN + C_P = 0 and 0.3 pF; reset source size against integrated ``.noise``; noise bench at ff_hot and ss_hot.
     - Not built.
   * - 4
     - The loop and noise benches have no valid operating point in the integration phase.
     - Loop and noise benches print their operating point at every corner and fail beyond 10 mV from the transient state or with a device out of saturation.
     - Not built.
   * - 5
     - A half-width input pair may move the noise too little to fail the noise row.
     - Noise bench at tt and the hot corners, clean and with the fault.
     - Not built.
   * - 6
     - A sizer that stops on an unmet row leaves nothing to draw or sign off.
     - Unreachable limit still writes a design; missing table exits non-zero naming the file; a point with no solution counts as a miss.
     - Not built.
   * - 7
     - gm/gds read at 0.6 V overstates the loop gain at 1.2 V.
     - Loop bench at ff_hot and fs_hot; the sizer's A_0 against an open-loop ``.ac`` of the schematic.
     - Not built.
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
     - Not built. The rule is in the pending row of the noise figure.
   * - 3
     - A noise bench left at trim code 0 sees too small a C_F at the hot corners and reads low.
     - Every ``tia`` bench uses the code from the 27 C search for its corner and prints it.
     - Not built. The rule is in the pending rows of the noise, loop and phase-margin figures.
   * - 4
     - Four fixed 125 fF units are 571 fF at cap high, 136.9 dB before any lag, and the trim can only add capacitance.
     - ``tests/test_cf_trim_bench.py`` runs the ``cf_trim`` bench at cap high on the plan's four 7.76 um units and reads 136.87 dB. The ``cf_trim_code0`` and ``cf_trim_code31`` rows run the same bench on the extracted ``cf_bank`` at every corner.
     - Fixed. Each side is four smaller units and a five-bit trim of about 124 fF, so that code 0 reaches 138 dB from above at cap high and code 31 reaches it from below at cap low for any lag of 5 % or more.
