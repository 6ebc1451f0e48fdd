# Device tables

`odelta characterise` sweeps the three transistors the plan names in ngspice and writes one table per device, `build/tables/DEVICE.npz`, holding all five process corners and all three temperatures. The sizer, the noise equations and the predictions read device behaviour from these tables only.

Each ngspice run loads the kit's combined library at one corner and holds one instance of the device per length, all at the reference width of 2 um and sharing gate and drain. Source is at ground. The run steps the body source over V_SB and the temperature over -40, 27 and 125 C. At each body bias two nested DC sweeps (V_GS inside V_DS) save the BSIM4 operating point of every instance, and one `.noise` run per (V_DS, V_GS) point of the noise grid gives each instance's drain-noise contributions. The drain source's current is read by a 1 ohm transresistance, so the output noise in V/rtHz is the drain current noise in A/rtHz. The runs are spread over the cores, one thread and one folder each. A table is written under a temporary name and renamed when whole.

ngspice runs in the mode of sign-off (`ngbehavior=hsa`), which is set by a `.spiceinit` in each run folder. `SPICE_USERINIT_DIR` points at that folder, because ngspice reads the file found there before the one in its working folder. A run whose log lacks ngspice's note `Compatibility modes selected: hs a` fails, and the table stores the mode (the `mode` key). A table without it is refused at load, so tables built before this change must be rebuilt.

An interrupt (Ctrl-C or SIGTERM) kills the running ngspice processes, removes their run folders and exits non-zero. Tables already written stay, and no partial table is left. A run that fails keeps its folder, whose log the message names.

## Devices and axes

| Device | L points (um) | Bins swept | Reference width |
|---|---|---|---|
| `nfet_01v8_lvt` | 0.15, 0.16, 0.175, 0.18, 0.21, 0.245, 0.25, 0.35, 0.495, 0.5, 0.71, 0.995, 1, 1.41, 1.995, 2, 2.83, 3.995, 4, 5.66, 7.995, 8, 12.71, 20.195 | 8 length bins of the 1 to 3 um width bins | 2 um |
| `pfet_01v8_lvt` | 0.35, 0.42, 0.495, 0.5, 0.71, 0.995, 1, 1.22, 1.495, 1.5, 1.73, 1.995, 2, 2.83, 3.995, 4, 5.66, 7.995, 8, 12.71, 20.195 | 7 length bins of the 1 to 3 um width bins | 2 um |
| `nfet_03v3_nvt` | 0.5, 0.55, 0.595, 0.6, 0.74, 0.903 | 2 length bins of the 1 to 4 um width bins | 2 um |

The length points are read from the model file each time. Each bin gives three: its lower edge, its geometric middle and one manufacturing grid step (5 nm) below its upper edge. In HSPICE mode ngspice takes the bin with lmin <= L < lmax, so an edge belongs to the upper bin and the point 5 nm below it to the lower one. The upper edge of the last bin has no bin at all in this mode (ngspice stops with an error), and the table ends 5 nm below it. The table stores the bin that ngspice chose at each length (the `models` key) and that bin's flicker exponent (`ef`). The characterisation fails if ngspice's choice differs from the rule above.

Both sides of every edge are sampled because the models may step there. The `nfet_03v3_nvt` models step by about 90 mV in threshold at L = 0.6 um, whereas the lvt models are continuous across their edges to better than 0.1 % in I_D (probe deck of 2026-12-25 run in both modes, tt, 27 C, V_GS = V_DS = 0.5 V, not kept):

| `nfet_03v3_nvt`, sf, 27 C, V_GS = 0.2 V, V_DS = 0.5 V | L = 0.595 um | L = 0.6 um |
|---|---|---|
| bin | `ntvnative_model.4` | `ntvnative_model.3` |
| I_D/W (uA/um), table | 27.23 | 16.88 |
| gm/ID (1/V), table | 4.17 | 5.67 |
| vth (V), table | -0.123 | -0.028 |

The figures are from the characterisation run of 2026-12-25 (`odelta characterise --jobs 3`). Tables built without this mode held the lower bin at L = 0.6 um (26.36 uA/um and 4.25 1/V there), and at L = 0.61 um they read 50.1 uA against 33.0 uA from ngspice, because the lookup blended across the step (design review table, review of the sized TIA, finding 20).

| Axis | Points |
|---|---|
| V_GS | 0 to 1.8 V in 25 mV steps (73) |
| V_DS | 0.05 to 0.4 V in 25 mV steps, then 0.5 to 1.8 V in 100 mV steps (29) |
| V_DS of the noise quantities | 0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 1.0 and 1.8 V |
| V_SB | 0, 0.2, 0.4, 0.6 and 0.8 V |

Voltages are magnitudes, so a pfet point at V_GS = 0.5 V has its gate 0.5 V below its source and its body V_SB above it.

The noise axis of V_DS is shorter than the DC one because each `.noise` run costs about 4 ms against well under 1 ms for a DC point (timed on probe decks of 17 instances on 2026-12-24). On the full V_DS axis the noise alone would take about 28 minutes of one core for the 45 tables, nearly three times the budget of the whole characterisation. Noise varies slowly with V_DS in saturation, and the points are densest where the stacked devices of the TIA sit (0.1 to 0.4 V).

## Quantities

| Key | Quantity | Unit |
|---|---|---|
| `id` | drain current | A |
| `gm`, `gds`, `gmb` | small-signal conductances | S |
| `cgg`, `cgs`, `cgd` | gate capacitances, overlap included | F |
| `cdd` | drain capacitance, overlap included, junction excluded | F |
| `cjd` | drain-bulk junction capacitance | F |
| `vth`, `vdsat` | BSIM4's threshold and saturation voltage | V |
| `sth` | drain current thermal noise density | A^2/Hz |
| `sfl` | drain current flicker noise density at 1 Hz | A^2/Hz |

All are for the reference width. BSIM4's own `cgg`, `cgs`, `cgd` and `cdd` leave out the overlap capacitances, which it reports as `cgso`, `cgdo` and `cgbo`, so the table adds them back. Without them `cgg` of a 2/1 um nfet at V_GS = 0 read 3.8 fF against 4.8 fF from an AC run (probe deck of 2026-12-24, tt, 27 C, V_DS = 0.6 V, not kept). ngspice reports a pfet's current, threshold and saturation voltage as magnitudes, and the table keeps them so.

Flicker noise at another frequency is `sfl / f^ef`. The kit's cards give ef = 1.2 for `nfet_01v8_lvt`, 0.88 for `pfet_01v8_lvt` and 1.0 for `nfet_03v3_nvt`.

The kit's `nfet_03v3_nvt` gives a thermal noise of NaN at many triode points with V_DS of 0.4 V or less. The table keeps the NaN, and a lookup that lands on it fails with a message rather than returning a number.

## Lookup

`odelta.tables` reads a table and interpolates it, after pygmid's lookup:

```python
from odelta import tables
nfet = tables.load("nfet_01v8_lvt")
nfet.lookup("gm_gds", corner="ff", temp=125, l=4, vds=0.25, vsb=0.2, gm_id=15)
nfet.lookup("id_w", corner="tt", temp=27, l=1, vds=0.3, vgs=0.6)
nfet.extreme("gm_gds", "min", l=4, vds=0.25, gm_id=15)  # (value, corner, temperature)
```

A table is read whole when it is loaded, and every entry is checked for its shape and for values that are not finite. A damaged entry (a garbled number, a missing entry, a truncated file) therefore fails the load with one message naming the file and the entry, and `odelta size` stops before its search and writes no design.

The output is any stored quantity, a ratio of two (`gm_id`, `gm_gds`, `id_w`, `sth_gm`), `ft`, `gamma` (sth over 4kT gm) or `vgs`. The point is given at V_GS or at gm/ID, which is inverted on the falling side of the gm/ID curve. Between grid points the interpolation is geometric where the neighbours are positive and linear elsewhere, so that weak-inversion currents are not overestimated. The interpolation in L never spans two model bins. An L that falls strictly between the two points of an edge (0.595 < L < 0.6 um for `nfet_03v3_nvt`) raises `TableError` naming both bins. Drawn lengths lie on the 5 nm grid, so none is refused. Ratios are formed on the grid before interpolating in V_GS, so that a gm/ID lookup lands on its target. A query past any axis, a gm/ID outside the curve, a corner or temperature that the table does not hold, and a missing or garbled file each raise `TableError` with the axis and its range or the file's path.

## Figures

gm/gds at L = 4 um, V_DS = 0.25 V, V_SB = 0 and gm/ID = 15, from the characterisation run of 2026-12-25 on this tree (`odelta characterise --jobs 3`, printed by `doc/characterisation_figures.py`):

| Corner | Temperature (C) | `nfet_01v8_lvt` | `pfet_01v8_lvt` |
|---|---|---|---|
| tt | -40 | 97.3 | 65.7 |
| tt | 27 | 97.6 | 69.6 |
| tt | 125 | 97.6 | 71.9 |
| ss | -40 | 97.5 | 66.0 |
| ss | 27 | 97.5 | 69.8 |
| ss | 125 | 97.6 | 72.2 |
| ff | -40 | 97.1 | 65.6 |
| ff | 27 | 97.8 | 69.4 |
| ff | 125 | 97.3 | 71.7 |
| sf | -40 | 97.7 | 66.0 |
| sf | 27 | 97.5 | 69.8 |
| sf | 125 | 97.7 | 71.9 |
| fs | -40 | 97.1 | 65.8 |
| fs | 27 | 97.7 | 69.6 |
| fs | 125 | 97.4 | 72.0 |

At V_DS = 0.6 V the same points give 157 and 235 at tt and 27 C, so at 0.25 V the nfet keeps 62 % of its intrinsic gain and the pfet only 30 %. This is the drop that the loop-gain budget must read. Corner and temperature move gm/gds at fixed gm/ID by a few percent only.

Two readings from the same run matter to the noise budget. The thermal noise of `nfet_01v8_lvt` is well above the long-channel value: gamma (sth over 4kT gm) is 1.75 at L = 4 um and gm/ID = 15, against 0.67 for `pfet_01v8_lvt` at the same point (tt, 27 C, V_DS = 0.3 V). The NMOS sinks of the folded cascode therefore count about 2.6 times what a square-law estimate gives. The flicker corner of the pfet at L = 4 um and gm/ID = 15 is near 1 kHz, and at L = 1 um near 25 kHz, above the 10 kHz of the noise row.

`doc/gm_id.svg` (written by `doc/characterisation_figures.py`) plots gm/ID against I_D/W at tt, 27 C, V_DS = 0.6 V and V_SB = 0 for a few lengths of each device.

## Checks

The tests compare the tables with separate ngspice runs of a single device in the mode of sign-off, whose decks the tests write out, at 27 C and tt unless the table says otherwise:

| Check | Point | Tolerance |
|---|---|---|
| gm, gds and gmb against finite differences of I_D (±1 mV on gate, drain and body) | L = 1 um, V_GS = 0.6 V, V_DS = 0.3 V, V_SB = 0.2 V | 1 % |
| I_D, vth and vdsat against the same run's operating point | same | 0.5 % |
| drain noise against a common-source stage into a noiseless load, at 1 MHz | L = 1 um, V_GS = 0.9 V, V_DS = 0.6 V, V_SB = 0.4 V | 2 % |
| cgg, cgd, cgs and cdd + cjd against terminal currents of AC runs | L = 1 um, V_GS = 0.3 and 0.9 V, V_DS = 0.6 V, V_SB = 0.2 V | 2 % |
| I_D, gm and gds between grid points on every axis, one point per device | `nfet_01v8_lvt` L = 1.2 um, V_GS = 0.61 V, V_DS = 0.33 V; `pfet_01v8_lvt` 1.1 um, 0.66 V, 0.37 V; `nfet_03v3_nvt` 0.65 um, 0.31 V, 0.45 V; V_SB = 0.1 V | 3 % |
| I_D/W and gm/ID of `nfet_03v3_nvt` on both sides of its bin edge, at sf | L = 0.595, 0.6 and 0.61 um, V_GS = 0.2 V, V_DS = 0.5 V | 3 % |

The first four checks run on both lvt devices. The largest deviation between grid points is 2.4 % in gds of `nfet_03v3_nvt`, and the lvt devices stay within 1.5 % (the tests' decks run on 2026-12-25). A lookup a quarter of a step past a grid point on each axis must equal the geometric blend of its two neighbours, which fails if the interpolation weights are swapped. One case misses: the pfet's cgd at V_GS = 0.9 V reads 52.8 aF against 55.0 aF from the AC run (4 %). BSIM4 reports only the constant part of the overlap capacitance, and the bias-dependent part of the pfet's adds 2.2 aF in saturation. The case stays in the tests as a listed miss (`odelta:miss:pfet_cgd_saturation`). The common-source check uses a body bias so that a sign error of V_SB would show, and it adds the table's flicker part at 1 MHz, so it also checks `ef`.

## Cost

`make bench-tables` rebuilds the 45 tables into `build/bench-tables` and prints the wall time and the number of cores. Pinned to two cores of this 8-core machine (`taskset -c 2,3 make bench-tables JOBS=2`, run of 2026-12-25, with the other cores busy) it took 261 s, within the 5 minutes that the CI budget gives the characterisation. The points on both sides of the bin edges added little: the same build took 251 s before them (run of 2026-12-24). On 3 workers the build into `build/tables` took 182 s (run of 2026-12-25).
