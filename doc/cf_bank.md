# C_F bank

`cf_bank` holds the feedback capacitors of both sides of the TIA. Each side has four fixed 7.01 um `cap_mim_m3_1` units, placed with the other side's in one common-centroid array (ABBA over BAAB) inside a ring of dummy units, and a five-bit binary trim of 4 fF steps (124 fF in all at tt). The top plates of the fixed units are on the input node and their bottom plates on the output, so the plate with the larger substrate capacitance sits on the low-impedance node.

Each trim capacitor hangs from the output. Its top plate sits on a node of its own (`pa0` to `pb4`), which a series switch joins to the input node when the bit is set and a return switch ties to `vcmi` when the bit is clear. A clear bit therefore loads the output, and the input node carries only the series switches' junctions and its wiring. During reset the input node is at `vcmi`, so every trim capacitor starts each period with the same charge as the fixed units, whatever its bit.

Both switches of a bit are `nfet_01v8_lvt` of 0.42/0.15 um, driven from the 1.8 V logic level of the trim code. The code is static, so the narrowest device the kit models is enough: an on switch only sits in series with at most 64 fF. Both sides of an off switch sit near `vcmi`, so it carries almost no leakage.

## Ports

| Port | Function |
|---|---|
| ina, inb | input nodes (amplifier inputs), top plates of the fixed units |
| outa, outb | outputs, bottom plates of every unit and trim capacitor |
| ta0 to ta4, tb0 to tb4 | trim bits, high (1.8 V) to switch the bit's capacitor onto the input node |
| ta0_b to ta4_b, tb0_b to tb4_b | complements of the trim bits, high to tie the capacitor's plate to `vcmi` |
| vcmi | input reset level, return of the clear bits |
| vss | dummy units, switch bodies and the p+ guard ring |

The TIA drives both sides from one code, so it ties `ta*` to `tb*` and makes the complements from the trim register. The two `vcmi` buses, one beside each side's switch column, are joined by a met5 wire over the bottom dummy row, where the port is labelled.

## Figures

From the sign-off run of 2026-12-24 on this tree (`signoff run signoff/tia.toml`, `cf_trim` bench on the extracted bank, every corner):

| Figure | Least | Greatest | Row |
|---|---|---|---|
| ideal gain 2T/C_F at code 0, larger side | 138.23 dB (ss_cold, ff_cold, sf_cold) | 140.54 dB | at least 138 dB |
| ideal gain 2T/C_F at code 31, smaller side | 135.89 dB | 138.28 dB (cap low corners) | at most 138.44 dB |
| C_F at code 0 and code 31 at tt | 428.8 fF | 558.6 fF | |
| input node load besides C_F, code 0 | 18.1 fF | 18.6 fF | at most 30 fF |
| input node load besides C_F, code 31 | 25.6 fF | 27.1 fF | at most 30 fF |
| cell area | 3137.1 um2 | | |

The input node load is measured with the two inputs in antiphase, as the amplifier drives them, so a capacitance between `ina` and `inb` counts twice. Most of it is the array's own top-plate wiring. The switches alone give 0.73 fF at code 0 and 4.2 fF at code 31 on the schematic at tt (`signoff sim signoff/tia.toml cf_trim --schematic`, same day).
