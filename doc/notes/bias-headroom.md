# Bias headroom at 1.62 V

The PMOS mirror that feeds the VCAS and VBT diodes was drawn W/L 4/2. At 2 x I_LSB it needed 1.52 V of source-gate voltage at ss, -40 C and 1.62 V, so its drain node sat at 0.10 V, the copy's sources and cascodes ran in triode and the VCAS diode got 0.65 of its design current (0.60 at sf, -40 C). At ss, 85 C the mirror output itself left saturation. VCAS then followed AVDD and hardly followed IREF.

## Cause

The kit's pfet_01v8 has a threshold near 1 V at the slow corners, and W/L 2 added about 0.5 V of overdrive on top. The first sizing was made at tt, where the starved diode still reached 0.93 of its current.

## Fix

- The mirror is now W/L 40/2. It needs 1.07 to 1.32 V of source-gate voltage, so the copy's drain keeps 0.30 V at sf, -40 C and 1.62 V, and the copy's sources keep 95 mV above Vdsat there.
- With its full current the old VCAS diode (W 0.63 um) gave VCAS up to 1.35 V at ss, 85 C, which leaves the array's cascodes in triode. The diode was widened to W 0.8 um (L 1.5 um kept).
- The copy's cascodes take their gates from AVDD (note "Bias start-up from zero").

The diode width was chosen from DC operating points of dac_bias with the clock receiver (schematic, scratch deck), and then checked with the bias bench at ss, 85 C:

| diode W (um) | VCAS at ss, 85 C (V) | least reference-source margin over 9 points (mV) | array cascode margin at ss, 85 C (mV) |
|---|---|---|---|
| 0.63 | 1.354 | 181 | not run |
| 0.70 | 1.303 | 155 | 44 (1 with IREF high) |
| 0.75 | 1.271 | 139 | not run |
| 0.80 | 1.243 | 124 | 94 (53 with IREF high) |
| 0.90 | 1.196 | 96 | not run |

At W 0.9 um the unit source falls below 100 mV at the fast corner with IREF low, where its Cgd starts to couple its drain into VBN (note "VCAS sat too high"). W 0.8 um splits the room between source and cascode.

## Result

Over the locked corners and all 17 crossings (bias bench, schematic, runs build/run_locked, build/crossings and build/crossings_iref):

| figure | least | greatest | where the least is |
|---|---|---|---|
| VCAS diode current over 2 x IREF / 8 | 0.981 | 1.014 | ss, -40 C, IREF high |
| bias block's own margin above Vdsat (V) | 0.095 | 0.173 | sf, -40 C, 1.62 V |
| unit source margin (V) | 0.123 | 0.181 | sf, -40 C, 1.62 V |
| cascode margin (V) | 0.053 | 0.594 | ss, 85 C, IREF high |
| switch margin (V) | 0.079 | 0.473 | sf, 85 C, 1.62 V, IREF high |
| VCAS (V) | 1.085 | 1.280 | sf, -40 C, 1.62 V |

The bias bench now prints `bias_margin_v` (rows `bias_saturation`, at least 0.05 V) and `vcas_diode_ratio` (row `vcas_diode_current`, within 5 %). The clock receiver's tail gets 161 to 203 uA over the same points, and its comment now says so. Each bias and fullscale run takes about 30 s of CPU and 2.25 GB.

The settle bench was not rerun with the new VCAS. At tt the unit source now has 146 mV above Vdsat instead of 199 mV, so the VBN kick at the first judged sample must be checked again at tt and at ff_hot_1v62_rhigh.
