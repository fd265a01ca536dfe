# Bias start-up from zero

The first bias had a second stable state in which no current flows. The mirrored copy that feeds the VCAS diode had its cascodes (XCK1, XCK2) gated from VCAS, so VCAS could only rise through a current that needed VCAS up already. Started from zero with AVDD ramped in 1 us and IREF arriving 2 us later, VCAS stayed near 0 and VBN went to AVDD, and the DAC sank no current. Every other bench starts from a DC operating point, which lands on the working state, so none of them saw it.

## Fix

The copy's cascodes now take their gates from AVDD. As soon as IREF lifts VBN, the copy conducts, the PMOS mirror charges VCAS, and the reference cascodes turn on and close the loop. Nothing in the loop needs VCAS to be up before it can supply current to VCAS, so no zero-current state is left. The cascodes run in triode and only pass the copy's current to the mirror. The copy's sources then see drain voltages of 0.30 to 0.88 V against the reference copies' 0.32 to 0.50 V. The unit source is 5.2 um long, so the VCAS diode current still stays within 2 % of its design value (note "Bias headroom").

## Start-up bench

benches/startup.sp runs dac_bias from zero (`uic`) for 1 ms with its product loads, the array at code 1023 and the output loads:

- AVDD ramps from 0 to its corner value in 1 us.
- IREF comes out of a PMOS mirror, so it cannot pull the IREF pin above AVDD, and it arrives at 3 us.
- The 1024 unit sources and cascodes are lumped into eight stacks with their switches, on top of the block's own decoupling. VBT drives the clock receiver.

An operating point with the supplies up gives the target values. The post script (benches/post/startup.py) prints the time from IREF's arrival until both VBN and VCAS stay within 1 % of them. A run that ends outside the band prints the record's length after arrival (997 us), which fails the row. The row `startup_time` is at most 100 us. Most of the time is VCAS approaching its final value with the time constant of its 440 pF of decoupling and the diode's transconductance.

The first version of this bench put the array's drains on AVDD and showed only the time to the band. With the drains through the switches and loads, it also showed VBN overshooting to 1.41 V and the array drawing up to 2.4 times its settled current before VCAS was up. The start-up bypass in dac_bias removed that, and the note "Power-up current" gives the start-up times, currents and voltages per corner and at the crossings, 29.7 to 42.3 us in all.

With the planted fault signoff/faults/bias_startup.patch (the copy's cascodes back on VCAS), the same bench prints 997 us at every locked corner. VCAS stays near 0 and the array stays off, while the bypass holds VBN near its operating point (same note).
