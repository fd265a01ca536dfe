# VCAS sat too high

The first cut's VCAS diode (W 0.5 um, L 4 um at 2 x I_LSB) gave VCAS = 1.60 V at tt. The cascode's source then sat at about 1.0 V, above the switch common node (0.886 V at mid-scale), so every cascode ran in triode and the unit drains followed the common node. The 0.5 V output swing coupled into both bias lines, and the settle bench saw VBN move 47 uV and VCAS 4.6 mV at the first judged sample.

## Cause

The diode was sized by hand for a VGS near 1.0 V. At 19.6 uA a narrow device of that length needs a far larger overdrive than estimated.

## Fix

The diode is now W 0.63 um, L 1.5 um. Its VGS is a cascode VGS plus the unit source's Vdsat plus a margin, and it follows the cascode threshold over the corners. The margins below were taken from a DC operating point of bias, array, switches and loads at code 1023 (every source on OUTP), schematic, no mismatch.

| corner | VCAS (V) | unit source Vds - Vdsat (mV) | cascode (mV) | weight-16 switch (mV) |
|---|---|---|---|---|
| tt | 1.229 | 199 | 312 | 322 |
| ss_cold | 1.126 | 113 | 240 | 339 |
| ss_hot | 1.217 | 148 | 104 (116 after the binary switch widths were set) | 189 |
| ff_hot | 1.238 | 206 | 480 | 304 |

A first resize (L 1.05 um) gave the source only 58 to 115 mV. That met the 50 mV floor, but the settle bench then showed a VBN kick of 57 uV at tt: near the edge of saturation the unit source's gate-drain capacitance is large (about 9 fF per element against 1.3 fF of overlap), and the unit drains follow VCAS. The longer diode halves that coupling. The rest of the kick is handled by decoupling, as the note "VBN kick after a code step" describes.
