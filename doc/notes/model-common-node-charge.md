# Common-node charge in the model

Each source's common node (its bus S1..S63 or B0..B3 with the cascode drains and the switch pair) sits one switch VGS below the output it feeds. Through the switch's DIBL and body effect the node follows that output by 1/(1+A). When a step moves the output, or moves the source to the other output, the node is recharged by

    Q = C_com (V_side_new - V_side_old) / (1 + A)

and the charge comes out of the output that the source feeds after the step. V_side_old is the voltage of the output the source fed before the step, V_side_new the settled voltage of the one it feeds after it. A source that stays on its side is covered by the same expression. The net charge goes as x |x'|, so it is odd order and grows with the tone frequency, and the differential output does not cancel it.

model/dac_model.sv applies this to every source at every step. The charge of each side is drawn at once from the output pole's capacitance (step_tau / R_L), so that output's area over the period is short by Q R_L. The model also keeps the integral of each output in closed form, and the testbench takes every tone sample as the mean of V(OUTN) - V(OUTP) over one clock period, from a rising CK edge to the next. This is what a spectrum analyser sees below half the sample rate. Settled samples cannot see the term at all: the same tone record read from settled samples gives 72.76 dBc, the record's own quantization.

## Measurement

The model bench measures C_com and 1 + A in its DC staircase deck, with no extra deck or operating point:

- At code 0 every source feeds OUTN. An AC point at 10.9375 MHz (the tone bench's 7 cycles in 64 samples) moves both loads' supply, and the extra susceptance of the steered drains on OUTN over the idle drains on OUTP gives the sum of C_com / (1 + A). Each bus's `v(S_k) / v(OUTN)` gives its 1 / (1 + A) at that point.
- The bus wiring to the array's other nets comes from the extracted capacitors of dac_array. What the AC sum holds beyond it (cascode drains and switch pairs) is shared out by weight, one equal part per element (`element_cap_ff`).
- Every bus moves together in that AC point, so the capacitance between two buses carries no current there. In a tone about half of it lies between sources on opposite outputs, where it counts twice, so the bus-to-bus capacitance from extraction is added to each bus's own.
- 1 + A is taken from a second AC point at mid-scale (code 512), where both outputs sit at the tone's mean level. At code 0 (OUTN at 1.30 V) it is about 12.9, at mid-scale about 14.5.

At an `ac lin 1 1 1` point the same admittance is only the elements' output resistance, so the frequency matters.

| figure, tt (run build/run_tt2, extracted array, other blocks schematic) | value |
|---|---|
| C_com of a weight-16 source, mean (`ccom_pf`) | 1.197 pF |
| of which wiring to other nets and devices (`ccom_own_pf`) | 0.303 pF |
| device part per element (`element_cap_ff`) | 7.83 fF |
| 1 + A of a weight-16 source at mid-scale, mean (`switch_gain`) | 14.47 |

A first version put a zero-volt ammeter on every switch drain to measure each source's own current. With the switch drains split off the output nodes, every operating point fell back to gmin stepping (about 214 iterations instead of 17), so the deck took several times longer. The split by weight above needs no change to the core.

## Results at tt

From the model with the tt parameters above (run build/run_tt2):

| figure | value |
|---|---|
| HD3, 10 MHz tone (103 cycles in 1024), no element error | -53.6 dBc |
| HD3, 1 MHz tone (11 cycles in 1024), no element error | -72.6 dBc |
| SFDR, 10 MHz, 1st percentile of 500 seeds | 53.4 dBc |
| SFDR, 1 MHz, 1st percentile of 500 seeds | 69.5 dBc |
| tone bench's record (7 cycles in 64): SFDR, HD2, HD3, HD5 | 52.8, -79.6, -52.8, -69.4 dBc |
| the same record from settled samples | 72.76 dBc |

The specification's 60 dBc at 10 MHz is missed by 6.6 dB at tt and the 70 dBc stretch row at 1 MHz by 0.5 dB. Nothing else in the model changed, so INL, DNL and the staircase agreement keep their figures.

The model treats each bus's capacitance to the other buses as its own. A version of the same equation with the full bus-to-bus capacitance matrix of the extracted array, run outside the project on the tone record with 1 + A = 14, put HD3 about 1.7 dB higher than this per-source form (-51.3 against -53.0 dBc). The variation of 1 + A with the output level (12.9 to 14.5) is not modelled either.

## Corners

| corner (build/run_tt2 and build/run_CORNER, model) | C_com (pF) | 1 + A | HD3 at 10 MHz (dBc) | SFDR 10 MHz, 1 MHz (dBc) | tone record HD3 (dBc) |
|---|---|---|---|---|---|
| tt | 1.197 | 14.47 | -53.6 | 53.4, 69.5 | -52.8 |
| ss_cold | 1.222 | 21.57 | -56.1 | 55.8, 70.7 | -55.2 |
| ss_hot | 1.237 | 20.72 | -54.7 | 54.5, 70.7 | -53.8 |
| ff_hot | 1.176 | 9.35 | -50.6 | 50.5, 67.5 | -49.9 |

The charge follows 1 / (1 + A), so ff_hot, where the switch's DIBL is strongest, is the worst corner.

The planted cascode-bias fault still fails the inl row: with it the model bench at tt gives an INL 99th percentile of 0.985 LSB and a unit spread of 1.95 % (build/run_fault).

## Held-out codes and gradient conventions

The staircase deck now also solves codes 16k - 1 (every binary bit on) for k = 1..63 and code 1023. The model predicts all of them from code 0 alone (element currents, output resistance and the load of OUTN). Each staircase is taken against its own endpoint line through codes 0 and 1023, and the rms difference over the 126 codes 16k - 1 and 16k is `heldout_rms_lsb`: 0.00033 LSB at tt and at most 0.0006 LSB (ss_hot) over the corners.

For information, the same 500 seeds give an INL 99th percentile of 0.445 LSB at tt (0.438 to 0.473 over the corners) with the gradient scaled by row-major sequential switching (`inl_p99_rowmajor_lsb`) and 0.654 LSB at tt (0.645 to 0.668) with a quadratic gradient alone (`inl_p99_quadratic_lsb`). The locked row keeps sequential switching along each seed's own axis (0.352 LSB).

## CPU time

The model bench at tt took 241 s user and 9 s system (4.2 CPU minutes) and peaked at 2.55 GB (build/run_tt2, /usr/bin/time -v), against 2.6 CPU minutes before this change in the same tree (build/run_base). The other corners took 4.1 to 4.4 CPU minutes at the same peak. The staircase deck took 78 s with its 128 operating points and three AC points. Each analysis keeps a plot of every node and later lookups slow down as they pile up, so the deck drops each code's plots once its figures are printed (296 s without). The model run itself takes 105 s, most of it the period integrals of 500 seeds through both tones, about a million clock periods in Icarus.
