# Power-up current

In operation IREF flows through the eight reference cascodes into the reference copies, and VBN is set by the copies alone. The cascodes need VCAS, and VCAS comes from the mirrored copy and the VCAS diode, which charge its 440 pF of decoupling once IREF arrives.

## Cause

Before VCAS was up, IREF had no sink at all. It charged VBN through the VBN resistor to 1.41 to 1.43 V against an operating point of 0.80 to 0.85 V. When VCAS then arrived, the whole array turned on with that gate voltage and drew up to 2.4 times its settled current from AVDD, and at code 1023 OUTP fell as low as 0.33 V. A row on the start-up time alone could not see this, because VBN came back into its band within about 20 us.

## Fix

Eight diode-connected devices (XSU1 to XSU8) were added in dac_bias, one from IREF to the drain of each reference copy, with the cascode's own W/L of 5/0.5. While VCAS is low, each carries IREF / 8 into its copy, so IREF always has a sink and VBN stays within 65 mV of its operating point. Once the cascode lifts the copy's drain, the diodes sit 0.24 to 0.35 V below threshold and carry 7 to 70 nA in all (bias bench, printed as `bypass_na` and `bypass_overdrive_v`, at the four locked corners and the 17 crossings). That current still ends in the copies, so the copies still carry all of IREF. VBN moves by 0.07 to 0.60 uV and VCAS by at most 1.3 uV at the locked corners, and every row of the bias bench reads the same to four digits as on the tree without the diodes (`signoff sim signoff/dac.toml bias --corner tt,ss_cold,ss_hot,ff_hot -j 2`, schematic, run build/sim_bias). The fullscale bench still gives 9.998 to 10.002 mA on both outputs (same command with `fullscale`, run build/sim_fullscale), and every bias and start-up row is met at the 17 crossings (below).

The array now turns on at its settled current, so start-up takes longer. The mirrored copy charges VCAS with 2 x I_LSB, whereas the overshoot on VBN used to make it charge VCAS several times faster.

## Start-up bench

benches/startup.sp starts dac_bias, the clock receiver, the 1024 unit sources and cascodes lumped into eight stacks, their switches and the output loads from zero at code 1023. AVDD ramps in 1 us and IREF arrives at 3 us. The post script prints the peak AVDD current over the whole record and the settled current over its last 10 us, the peak of VBN, and the lowest OUTP once AVDD is up. The row `startup_current` holds the peak at 1.5 times the settled current or less.

Before the fix, `signoff sim signoff/dac.toml startup --corner tt,ss_cold,ss_hot,ff_hot` on a copy of the tree at commit d0f86d1, without the diodes (schematic, run build/scratch/base/build/sim_startup):

| corner | peak AVDD (mA) | settled AVDD (mA) | ratio | peak VBN (V) | lowest OUTP (V) | start-up (us) |
|---|---|---|---|---|---|---|
| tt | 25.47 | 10.81 | 2.356 | 1.412 | 0.566 | 21.8 |
| ss_cold | 24.26 | 11.09 | 2.189 | 1.431 | 0.333 | 21.8 |
| ss_hot | 19.25 | 10.79 | 1.785 | 1.425 | 0.485 | 32.3 |
| ff_hot | 25.13 | 10.61 | 2.369 | 1.411 | 0.864 | 22.1 |

After the fix, `signoff sim signoff/dac.toml startup --corner C` at each corner (schematic, runs build/sim_startup_tt, build/signoff/dac.sim.startup for ss_cold, build/sim_startup_ss_hot and build/sim_startup_ff_hot):

| corner | peak AVDD (mA) | settled AVDD (mA) | ratio | peak VBN (V) | VBN operating point (V) | lowest OUTP (V) | settled OUTP (V) | start-up (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 11.20 | 10.81 | 1.036 | 0.880 | 0.826 | 1.264 | 1.282 | 35.3 |
| ss_cold | 11.48 | 11.09 | 1.035 | 0.897 | 0.852 | 1.019 | 1.039 | 31.4 |
| ss_hot | 11.14 | 10.79 | 1.033 | 0.900 | 0.837 | 0.968 | 0.989 | 42.3 |
| ff_hot | 10.99 | 10.61 | 1.036 | 0.864 | 0.803 | 1.497 | 1.513 | 38.1 |

The peak now comes 13 to 15 us after IREF arrives, as VCAS passes the cascodes' threshold, and OUTP dips by 16 to 21 mV below its settled value there. The same bench at the 17 crossings of benches/crossings.toml (`signoff sim benches/crossings.toml bias startup -j 2` with the corners of CROSSINGS, CROSSED_PROCESS and IREF_CROSSINGS in the Makefile, schematic, run build/crossings_bias) gives ratios of 1.029 to 1.036, start-up times of 29.7 to 42.3 us (the longest at ss_hot_rlow), VBN at most 64 mV above its operating point (ss_hot_iref_high) and OUTP at most 22 mV below its settled value. Each run takes about 11 s and 0.23 GB.

## Planted fault

signoff/faults/bias_startup.patch still gates the copy's cascodes from VCAS. The bypass now holds VBN near its operating point under the fault, but the mirrored copy cannot conduct, so VCAS stays at 11 to 15 mV and the array stays off. On a patched copy of the tree the start-up bench prints 997 us, the record's length after IREF, at tt, ss_cold, ss_hot and ff_hot, with VBN at 0.86 to 0.89 V and AVDD drawing 0.16 mA at the end (schematic, run build/scratch/faultcopy/build/run_fault), so the `startup_time` row fails at every corner.

## Open

No sleep mode exists yet. A sleep that stops the copy's current will let VCAS fall, and the wake must then be run on this bench with the same row.
