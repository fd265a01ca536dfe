# VBN kick after a code step

With the cascodes saturated, the settle bench at tt still saw VBN 57 uV and VCAS 1.5 mV off their operating-point values at the first judged sample, against bounds of 20 uV and 2 mV.

## Cause

A step away from mid-scale lowers one output by 0.25 V. Through the DIBL of the L 0.15 um switches every common node falls by about 18 mV (13 mV at ss_cold, 26 mV at ff_hot). The cascodes' gate-drain overlap puts that charge on VCAS, and each unit drain follows VCAS one to one. With only 10 pF of decoupling on VCAS, the 1.5 mV dip reached VBN through the unit sources' gate-drain capacitance (about 9 pF for the whole array near the edge of saturation). With VCAS held by a large capacitor in a diagnostic run, the VBN kick fell to 6 uV.

The code step at the first judged sample of the settle bench (mid-scale to code 0) is the largest such move, and both bias lines recover over hundreds of nanoseconds, so the kick is still there 9.5 ns later.

## Fix

- VCAS diode lengthened so the unit sources sit further into saturation (note "VCAS sat too high"). This alone halved the coupling at tt.
- VCAS decoupling raised from 3 to 24 MOS capacitors of 20 um x 20 um (about 80 pF) and VBN from 2 to 10 (about 33 pF).

The core alone (bias, array, switches, loads, with the switch gates stepped from a piecewise-linear source for diagnosis) then gave, 10 ns after a mid-scale to zero step:

| corner | VBN kick (uV) | VCAS kick (mV) |
|---|---|---|
| tt | -7.5 | -0.31 |
| ss_cold | -13.5 | -0.23 |
| ss_hot | -14.7 | -0.36 |
| ff_hot | -9.7 | -0.45 |

The whole circuit gives the same figures within 0.1 uV and 0.01 mV in the settle and staircase benches at all four corners.

## With the extracted array

Once the drawn array was simulated, VCAS carried its wiring as well, and the VBN kick at the first judged sample of the settle bench rose to -11.3 uV at tt, -17.3 uV at ss_cold and -18.9 uV at ss_hot (`signoff sim signoff/dac.toml settle`, extracted array, after the bus shielding of the note on bias coupling). Most of it still arrived through VCAS, which moved 0.44 mV at ss_hot. We tripled the VCAS decoupling to 240 pF (72 devices of W 20 um, L 20 um). The same runs then gave -6.7 uV and -0.14 mV at tt, and -12.4 uV and -0.16 mV at ss_hot, with settling unchanged (0.699 ns and 0.976 ns).

At the crossing outside the locked corners with ff, 85 C, 1.62 V and the resistors high, the common nodes move 33 mV, and the first `make crossings` run refused the settle bench with a VBN kick of -23.8 uV (VCAS -0.28 mV) even with 240 pF. VBN followed VCAS at about 0.085 of its move, as at the other corners, so we doubled the VCAS decoupling to 480 pF (144 devices, about 58,000 um2). doc/crossings.md gives the figures after that change.
With 480 pF on VCAS that crossing still gave -19.8 uV, 1 % inside the bound, because the part that reaches VBN directly through the unit sources had become the larger one. Tripling the VBN decoupling to 100 pF (30 devices) brought it to -15.3 uV (`signoff sim benches/crossings.toml settle --corner ff_hot_1v62_rhigh`).
