# ODELTA

ODELTA sizes a sensor front end on SKY130 and proves it. It characterises the kit's transistors into gm/ID tables with ngspice, sizes a fully differential capacitive-feedback TIA (folded cascode, `pfet_01v8_lvt` input pair, SC-CMFB, reset switches) from the noise equations of three TIA styles, writes its netlists, tiles its layout with its own klayout.db tiler and common-centroid arrays, and hands netlists and layouts to `signoff` for DRC, LVS, extraction and simulation over corners and mismatch. Today it builds the gm/ID tables, sizes the TIA and writes its netlists, its tiler draws the C_F bank and the input pair, and sign-off runs the gain, nonlinearity, current, reset, loop-probe and noise benches on the TIA's schematic; everything else of the plan stands in `signoff/pending`.

## Use

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make` | sets up `.venv`, builds the gm/ID tables, sizes the TIA, writes every netlist and layout from source, then runs `signoff run signoff/tia.toml` |
| `make check` | sets up `.venv`, builds the gm/ID tables, sizes the TIA, runs the tests, then everything that `make` runs |

Both need the tools below on PATH and the sky130A kit under `$PDK_ROOT`. `make cells` rewrites the committed netlists in `cells/` after a change of a cell's description. `make layout` draws the tiler's cells into `build/gds` and has `signoff extract` write the drawn C_F bank into `build/extracted`, which the loop probe simulates in place of the schematic bank. `make tables` builds the 45 gm/ID tables into `build/tables` (`odelta characterise`, notes in `doc/characterisation.md`), and `make bench-tables` rebuilds them elsewhere and prints the wall time and core count. `make size` (`odelta size specs/tia.toml`) sizes the TIA into `build/tia/design.json` and prints its rows and margins at every corner with each miss (notes in `doc/sizing.md`); `[point]` of a specification sets C_F, the sensor's capacitance and leakage, the current budget and the corners, and `tests/cases/point_*.toml` are examples. `make predict` (`odelta predict tests/cases/points.toml`) sizes ten points of our own, runs each through the gain, current and noise benches at its corner, and prints the predictions against the simulations (notes in `doc/predictions.md`); the tests run it too. `odelta noise` prints the input-referred noise of the three TIA styles for values given on its command line (notes in `doc/noise.md`).

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command (DRC in Magic and KLayout, LVS in Magic and netgen, extraction, benches, faults). Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice | the gm/ID tables, model checks in the tests and every bench |
| Magic, netgen, KLayout | run by `signoff` |
| Python 3.11 | the `odelta` package, with `klayout` (the klayout.db module) and `numpy` from PyPI, and `pytest` for the tests |

Every package named in the plan so far is served under its own name; none was replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| `odelta/` | the package: `devices.py` (devices, corners, model bins), `characterise.py` and `tables.py` (gm/ID tables and their lookup), `noise.py` (noise equations), `sizing.py` (the sizer), `topology.py` and `topologies/` (amplifier descriptions that the sizer and the netlister read), `cells/` (cell descriptions), `netlist.py`, `spice.py`, `layout/` (tech, arrays, taps, mos, mim, cells), `cli.py` |
| `specs/` | sizing inputs |
| `cells/` | schematic netlists written by `odelta netlist` (committed, rebuilt and compared by sign-off) |
| `benches/` | ngspice decks that sign-off runs (notes in `doc/benches.md`) |
| `signoff/` | `tia.toml`, the locked `tia.limits.toml`, and `pending`, the list of what is not met or not built |
| `doc/` | design review table and notes, with the generators of their figures |
| `tests/` | pytest; `cases/` for inputs we wrote, `fixtures/` for files from elsewhere, `faults/` for planted faults |

## Cells

| Cell | Contents | Schematic | Layout |
|---|---|---|---|
| `cf_bank` | both sides' C_F: four fixed `cap_mim_m3_1` units each in one common-centroid array (ABBA over BAAB), five binary trim capacitors per side hung from the output and switched to the input node or to `vcmi` by `nfet_01v8_lvt` pairs, a ring of dummy units and a p+ guard ring (notes in `doc/cf_bank.md`) | `cells/cf_bank.spice` | `build/gds/cf_bank.gds` |
| `input_pair` | two `pfet_01v8_lvt` of W = 20 um, L = 1 um in two-finger units on ABBA over BAAB, shared source, dummy ring, n+ guard ring in the n-well | `cells/input_pair.spice` | `build/gds/input_pair.gds` |
| `ota` | folded cascode with gain-boosted NMOS cascodes, whose boosters are slowed by 3 pF each so that their noise stays out of the loop's band, and its bias network, sized by `odelta size` | `cells/ota.spice` | not drawn yet |
| `tia` | `ota`, `cf_bank`, reset switches with dummies, a switch that shorts the boosters' outputs in reset, SC-CMFB and trim inverters | `cells/tia.spice` | not drawn yet |
