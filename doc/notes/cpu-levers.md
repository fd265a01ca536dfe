# CPU time of the whole-circuit transients

The first whole-circuit decks did not fit CI. Each run peaked at 6.0 GB, the settle deck took 17 minutes at `tran 100p` (51 at `tran 10p`), the 64-code staircase 77 and the 64-code whole deck 89, about 500 CPU minutes for all rows against a budget of 200.

## Cause

ngspice was solving with its default Sparse 1.3 matrix package, every step was capped at 100 ps or less, the error control ran at reltol 1e-4, the benches held RST_N low for six clock periods before the first word, and the whole sequence had 64 codes.

## Levers

- KLU as the matrix solver (`.option klu`).
- reltol 1e-3 in the transient decks, after the includes so it overrides the configuration's 1e-4.
- `tran 1n`, so the error control sets the step with a 1 ns ceiling instead of a 100 ps cap.
- Two clock periods of reset before the first word instead of six. RST_N is released 2.5 ns before a sampling edge, and the latches take the reset pattern that R2 already holds.
- A whole sequence of 24 codes that holds 0, 1023, every bit alone and the carries 15/16, 127/128, 255/256, 511/512, 767/768 and 1007/1008.

The logic stays as kit cells at transistor level in every bench. A d_cosim version of dac_logic was built and measured but is not used. Each output went through a bridge into a kit buf_1, CKB was loaded by 60 inv_1 gates matching the 137 fF of flop clock pins, and the inputs by one inv_1 each. Against the kit-cell logic, with one dac_latch on every output at tt:

- the logic alone took 7 s and 0.31 GB instead of 27 s and 1.66 GB, and with the latches 31 s and 2.58 GB instead of 54 s and 3.93 GB;
- every output switched 236 ps after CKB, where the kit flops give 204 to 316 ps depending on the flop and the edge;
- the logic's own supply current (about 117 uA) was missing, so the whole bench's power would read low;
- an ivlng output port wider than 32 bits and not a multiple of 32 hung ngspice, and Icarus cannot restart within one ngspice process.

With the levers above the transients already fit the budget, so the real timing of R2 against the latches and the logic's power stay in the staircase and whole benches.

## Comparison runs

Each lever set was compared on the settle deck, the shortest that exercises it, at tt and ss_hot, on the circuit with the resized VCAS diode and its decoupling. The baseline is `tran 100p`, reltol 1e-4, Sparse 1.3 and six periods of reset. Run A adds KLU, reltol 1e-3 and the short reset; run B adds `tran 1n` to run A. Figures come from the settle post script; the settled samples are the four judged words.

| corner | run | points | CPU (min) | peak memory (GB) |
|---|---|---|---|---|
| tt | baseline | 3600 | 17.3 | 6.04 |
| tt | A | 1408 | 4.8 | 6.06 |
| tt | B | 787 | 3.2 | 6.06 |
| ss_hot | baseline | 3506 | 16.3 | 6.04 |
| ss_hot | A | 1351 | 4.2 | 6.06 |
| ss_hot | B | 754 | 3.6 | 6.06 |

| figure | allowed change | tt baseline | tt B | ss_hot baseline | ss_hot B |
|---|---|---|---|---|---|
| settled samples | 0.02 LSB | | within 0.00001 LSB | | within 0.00001 LSB |
| settle_ns | 0.8 ns | 1.286 | 1.297 | 1.803 | 1.813 |
| vbn_kick_uv | 2 uV | -7.482 | -7.482 | -14.786 | -14.789 |
| vcas_kick_mv | 0.2 mV | -0.3105 | -0.3105 | -0.3615 | -0.3615 |
| common_node_min_v | printed | 0.8152 | 0.8156 | 0.6104 | 0.6128 |
| gate_cross_spread_ps | printed | 55.8 | 56.7 | 80.0 | 79.9 |

Run A agreed as closely (settling within 30 ps, every other figure as for B). Every judged figure of run B lies well inside a tenth of its limit at both corners, so all the levers are kept. The binary switch widths were changed after these runs; the change does not touch the simulator settings.

## Comparison on the current circuit at ss_cold

The review of the built design asked for the levers to be compared again, because the runs above used the first-cut latch, the schematic array and the old decoupling. `make levers` runs the settle and tone decks at ss_cold with the CI settings (KLU, reltol 1e-3, `tran 1n`) and as references with Sparse 1.3 and the configuration's reltol of 1e-4, the settle deck with `tran 10p` and the tone deck with `tran 100p`. These runs used the balanced latch, the extracted array and the present decoupling, with the bias's mirrored copy as it was before the start-up repair (W/L 4/2, VCAS diode W 0.63 um). That repair changes only DC levels.

Settle deck at ss_cold (runs build/levers/run_settle_ci and build/levers/run_settle_ref, extracted array):

| figure | allowed change | CI settings | reference |
|---|---|---|---|
| points | | 825 | 9,888 |
| CPU (min) | | 4.4 | 57.8 |
| settled samples | 0.02 LSB | | within 0.0001 LSB |
| settle_ns | 0.7 ns (a tenth of the margin) | 1.017 | 1.042 |
| vbn_kick_uv | 1.35 uV | -6.4686 | -6.4672 |
| vcas_kick_mv | 0.2 mV | -0.05266 | -0.05266 |
| glitch_peak_lsb | printed | 1.001 | 1.211 |
| common_node_min_v | printed | 0.6302 | 0.6269 |
| gate_cross_spread_ps | printed | 16.5 | 15.3 |

Every judged figure agrees far inside a tenth of its margin, so the levers stay for the settle, staircase and whole decks. The 1 ns ceiling draws the glitch of the 511 to 512 step from too few points: its peak reads 1.00 LSB against 1.21 LSB with 10 ps steps. No row judges the peak, and the settling time, which does depend on the glitch's tail, moved by 25 ps.

The tone deck at ss_cold with the CI settings gave SFDR 53.94 dBc and HD3 -53.94 dBc in 22.0 CPU minutes (7,136 points). Its reference (Sparse, reltol 1e-4, `tran 100p`) was stopped after 117 CPU minutes without finishing, to free memory for the CI run, so the tone's HD3 has not been compared yet and the lever is unproven for the tone. A `tran 10p` reference of the 765 ns record would take about 76,500 steps, several CPU hours, and was not run.
