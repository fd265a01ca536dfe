# Glitch of the 511 to 512 step

At the 511 to 512 step, switch 32 steers 16 LSB from OUTN to OUTP while the four binary switches steer 15 LSB the other way, so any difference in timing or coupling between the two groups shows up on the output. The settle bench prints the step's glitch three ways, all of them with no row:

| figure | meaning |
|---|---|
| glitch_peak_lsb | largest distance of V(OUTN) - V(OUTP) from its final level, from the clock edge to the sample 9.5 ns later |
| glitch_impulse_pvs | area of that distance over the same window, in pV s |
| glitch_net_pvs | signed area of the output less its final level over the same window |

The output stays one LSB below its final level until the latches switch, so a clean step already reads a peak of 1.00 LSB. The two areas also include that one LSB over the latch delay and the output's time constant, about 0.8 pV s at tt, which is why the net area is negative. A peak above 1 LSB means the output went past its final level or further away from it.

## Growth of the peak

The README's figures went from 1.00 LSB at three corners and 1.74 LSB at ss_cold (CI run before the switch change) to 1.7 to 2.1 LSB after the switches were lengthened to L 0.3 um, their widths doubled, the latch drivers doubled, and the array redrawn at a smaller pitch. We ran the settle bench at tt on three trees to separate the changes, each with `signoff sim signoff/dac.toml settle --corner tt` from its own tree with the same deck and stimulus (extracted array, the other blocks as schematics, logic as kit cells, CI solver settings), and read all three waveforms with the present post script:

- before (commit 66e4a61): switches at L 0.15 um and 8 um per weight 16, the first latch drivers, array pitch 12 um by 26.5 um
- switches (commit 709174a): switches at L 0.3 um and 16 um, drivers doubled, binary widths trimmed, the same array
- now: as above with the array at 7 um by 20.5 um (this tree)

| figure | before | switches | now |
|---|---|---|---|
| glitch_peak_lsb | 1.00 | 1.40 | 2.01 |
| lowest point, against the final level (LSB) | -1.00 | -1.40 | -1.41 |
| highest point, against the final level (LSB) | +0.36 | +1.18 | +2.01 |
| glitch_impulse_pvs | 0.86 | 1.17 | 1.60 |
| glitch_net_pvs | -0.77 | -0.78 | -0.77 |
| gate crossing of pair 32, B3, B0 after the clock edge (ps) | 653, 659, 665 | 669, 682, 695 | 669, 682, 695 |
| gate_on_minus_off_ps | -9.6 | -19.8 | -19.8 |
| settle_ns | 0.70 | 0.97 | 1.06 |

The net area does not move, so the added glitch is a doublet: the output first swings the wrong way, then overshoots.

### Wrong-way swing

With the longer switches the output falls 0.40 LSB further from its final level between 0.57 and 0.69 ns after the clock edge, before any pair has crossed (the first crossing is at 0.67 ns). No current has been steered yet, so the swing comes from the gates' coupling into the outputs. The latch starts the rising gate of each pair about 60 ps ahead of the falling one, so that the pair crosses high. GP32 rises into OUTP through the overlap capacitance of its 16 um switch, while the binary gates GNB0 to GNB3 rise into OUTN through 17 um of switches, but more slowly (10 to 90 % in 123 to 146 ps against 98 ps for GP32, from the 10 ps run below). Their difference lowers V(OUTN) - V(OUTP). Doubling the switch width doubled that overlap capacitance. The old 8 um switch shows no such swing with the 1 ns ceiling and 0.07 LSB of it with 10 ps steps.

### Overshoot

Pair 32 crosses 13 ps before pair B3 and 26 ps before B0, twice the lead it had before. For that time both switch 32 and part of the binary current flow into OUTP, and the binary gates GPB0 to GPB3 are still falling, pulling V(OUTP) down, after GN32 has finished. Both raise V(OUTN) - V(OUTP). The overshoot grew from 0.36 to 1.18 LSB with the switch change.

The smaller pitch left the gate timing exactly as it was, to the picosecond, but raised the overshoot to 2.01 LSB. It cut the bus capacitance of every common node by about a fifth (S1 to S63 from a mean of 1.07 to 0.83 pF, note "Drawn unit array"). Each common node now dips 17 mV during the step instead of 15 mV. We have not separated how the lighter nodes raise the overshoot; most likely they pass the current handover at the crossings to the outputs with less smoothing. The settling time grew by 90 ps with it.

### Consequences

No row judges the glitch. The step still settles in 1.06 ns at tt against 8 ns, and in 2.1 ns at the worst crossing (doc/crossings.md). The tone bench integrates every period, so its SFDR (66.4 dBc at tt) already includes the glitch of every code change. The lever, if one is needed, is the latch's drive of the binary pairs: their gates carry the same total width as the unary ones (switch plus gate pad), but they cross 13 to 26 ps later.

## Step of the solver

The CI deck lets the error control choose the step under a 1 ns ceiling, and the glitch lasts about 0.3 ns. At ss_cold, on the latch, array and decoupling before the switch change, a 10 ps reference read the peak 0.21 LSB higher (note "CPU time of the whole-circuit transients"). The settle deck with `tran 10p` in place of `tran 1n` and nothing else changed (`make glitch-10p`, tt, extracted array) gives:

| figure | `tran 1n` (CI) | `tran 10p` |
|---|---|---|
| time points, whole run (accepted + rejected) | 682 + 124 | 9,696 + 0 |
| points from the edge to the sample | 65 | 959 |
| glitch_peak_lsb | 2.01 | 1.94 |
| lowest point, against the final level (LSB) | -1.41 | -1.59 |
| highest point, against the final level (LSB) | +2.01 | +1.94 |
| glitch_impulse_pvs | 1.60 | 1.57 |
| glitch_net_pvs | -0.77 | -0.78 |
| gate_on_minus_off_ps | -19.8 | -20.7 |
| settle_ns | 1.056 | 1.040 |
| CPU (min) | 4.3 | 19.6 |

The 1 ns ceiling draws both areas within 2 % and the peak within 0.07 LSB, so the CI figures can stand for the glitch. It misses the bottom of the short wrong-way swing by 0.18 LSB, which does not set the peak at tt. Both runs peaked at 6.49 GB.

The same 10 ps deck on the tree before the switch change (commit 66e4a61, tt, 20.0 CPU minutes) reads a peak of 1.07 LSB, an impulse of 0.90 pV s and an overshoot of 0.44 LSB, against 1.00 LSB, 0.86 pV s and 0.36 LSB with the 1 ns ceiling. The old 1.00 LSB figures therefore hid a small glitch, but the growth to about 2 LSB is real at either step.
