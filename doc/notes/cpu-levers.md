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

The logic stays as kit cells at transistor level in the settle and whole benches, so the real timing of R2 against the latches and the logic's power are simulated there. The staircase and tone decks run it as its RTL under d_cosim (section "The logic under d_cosim" below).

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

The tone deck at ss_cold with the CI settings gave SFDR 53.94 dBc and HD3 -53.94 dBc in 22.0 CPU minutes (7,136 points). Its reference (Sparse, reltol 1e-4, `tran 100p`) was stopped after 117 CPU minutes without finishing, to free memory for the CI run. A `tran 10p` reference of the 765 ns record would take about 76,500 steps, several CPU hours, and was not run.

### Tone deck on a cut record

`make levers` now cuts the tone deck after 24 periods of its record (words 8 to 31, stop at 365.5 ns) and runs it at ss_cold with the CI settings and with the reference settings. 24 periods give no spectrum, so benches/post/compare_logic.py compares each clock period's mean of V(OUTN) - V(OUTP). A change d of the period means moves any bin of the 64-period record by at most 2 max|d| of amplitude, and that bound is held to a tenth of the margin between the 60 dBc row and the largest spur measured on transistors (65.3 dBc at ss_hot). Runs `signoff sim benches/levers.toml tone_cut --corner ss_cold` and `signoff sim benches/levers.toml tone_cut_ref --corner ss_cold` (this tree, logic under d_cosim, extracted array), one at a time.

| run | time points, accepted + rejected | CPU (min) | peak memory (GB) |
|---|---|---|---|
| CI settings | 2,961 + 556 | 8.1 | 5.34 |
| reference | 8,858 + 2,310 | 44.2 | 5.33 |

| figure | CI settings against the reference |
|---|---|
| largest settled change | -0.00007 LSB (code 161) |
| VBN and VCAS at the samples | within 0.007 uV and 0.000002 mV |
| largest change of a period mean | +0.33 LSB (word 27), 0.17 LSB rms |
| spur bound of that change, against a tenth of the margin | 2.81 of the margin, allowed 0.1 |
| delay fitted to the changes | the CI run's output 5.8 ps earlier |
| largest change left after the offset, gain and delay fit | +0.14 LSB (word 31) |
| spur bound of what is left | 1.16 of the margin, allowed 0.1 |

The period changes follow the code step (correlation 0.94): the CI run's output arrives 5.8 ps earlier than the reference's. A delay, like any linear change, moves only the fundamental and makes no spur, so compare_logic.py also fits an offset, a gain and a delay and bounds what is left. That rest is 0.05 LSB rms with single periods up to 0.14 LSB. The worst-case bound needs every period of the record to add in phase at one bin, so it stays above a tenth of the margin even after the fit, and the cut record cannot show the spectrum itself. The lever stays unproven for the tone. The next step is the full 765.5 ns record with the reference settings, which should take about 92 CPU minutes (twice the cut record's), so that SFDR and HD3 can be compared directly.


## The logic under d_cosim

The staircase and tone decks simulate dac_logic as its RTL in Icarus, coupled to ngspice through d_cosim, in place of its 2,400 kit-cell transistors. Every latch input is still driven by a kit cell at transistor level, and CKB, RST_N and the data inputs keep the load of the flop pins they drive in the kit-cell logic. `make build` compiles the RTL with its wrapper and writes the subcircuit, build/logic/dac_logic_cosim.spice, with the same name and ports as the kit-cell netlist.

| part | contents |
|---|---|
| inputs | one adc_bridge on CKB, RST_N and D0 to D9, threshold DVDD/2, 1 ps delay |
| RTL | rtl/dac_logic.sv in the wrapper benches/logic/dac_logic_cosim.sv, run by Icarus through d_cosim, outputs 110 ps after the CKB event |
| outputs | a dac_bridge from 0 to DVDD with 100 ps ramps into a kit buf_1 on every latch input, the 32 bits that reset to 1 through one more inv_1 |
| input loads | 60 inv_1 on CKB for 137 fF of flop clock pins, 118 on RST_N for 271 fF of reset pins, one on each data input, counted from the liberty pin capacitances |

The reset is asynchronous and sets mid-scale, as in the kit-cell logic. The logic's own supply current (about 117 uA) is missing, which no row of the staircase and tone benches reads, so the power row stays on the whole bench.

### Failures on the way

- **Time points doubled.** ngspice lowers trtol from 7 to 1 as soon as a deck holds any XSPICE device, and prints "Reducing trtol to 1 for xspice 'A' devices". The first staircase run cut to eight codes took 1,748 accepted and 534 rejected time points with the logic under d_cosim, against 932 and 163 with kit cells, and more CPU than the kit cells. A single analog code model added to the kit-cell logic gave the same count. The decks now `set xtrtol=7`, the tolerance the kit-cell decks always ran with, and the time points match (tables below).
- **Reset lost at time zero.** The ivlng shim writes every input before the registers wait on their edges, so the fall of RST_N at time zero never reached them and R1 and R2 stayed unknown until the second CKB edge. d_cosim reports only changes, so the unknown outputs were invisible in the analog waveforms. The wrapper now passes RST_N to the registers one 1 ps tick late, which the registers see as an edge.
- **Reset pattern missing at the operating point.** d_cosim holds every output at 0 through the operating point, so the 32 bits that reset to 1 would sit low and rise 0.3 ns into the run. The wrapper sends them inverted. An inverting dac_bridge (out_low above out_high) was tried first, but the bridge only ramps when out_high is the larger level and otherwise steps at once: those bits arrived 75 ps early. They pass a kit inv_1 ahead of their buffer instead, which also stands for the longer CK to Q of the set flops.
- **Wide ports.** An ivlng output port wider than 32 bits hung ngspice, and the shim keeps 32 bits per port, so the wrapper splits THERM into ports of 32 and 31 bits. Icarus cannot restart within one ngspice process, so a deck may run one analysis only (no separate `op` before `tran`).

### Timing into the latches

The logic alone with one dac_latch on every output, the clock buffer and the bias, codes 0 and 1023 in turn (benches/cosim.toml, benches `timing_kit` and `timing_cosim` at tt, schematic). The delay runs from CKB rising to each latch input at half of DVDD, over 501 output edges.

| logic | fastest (ps) | slowest (ps) | rising, mean (ps) | falling, mean (ps) |
|---|---|---|---|---|
| kit cells | 233 | 335 | 281 | 262 |
| d_cosim | 255 | 293 | 273 | 268 |

The spread of the kit cells comes from the set flops, which rise about 100 ps later than the reset flops. Under d_cosim every bit switches at the same RTL time, so that spread is lost.

### Comparison

Every run below is one `signoff sim benches/cosim.toml BENCH --corner CORNER`, the commands that `make cosim-compare` runs, one at a time and with the extracted array. The staircase deck is cut to eight codes (0, 144, 288, 432, 576, 720, 864 and 1008, every ninth step of the staircase); the tone deck is the full record. A change is allowed up to a tenth of the limit of each figure that the bench judges. The settled change is the largest over every sample, in LSB of the kit-cell run's endpoint line, and benches/post/compare_logic.py prints it with the other changes.

Staircase cut to eight codes:

| figure | allowed change | tt kit cells | tt d_cosim | ss_hot kit cells | ss_hot d_cosim |
|---|---|---|---|---|---|
| largest settled change (LSB) | 0.02 | | 0.00002 | | 0.00007 |
| max_error_lsb, printed | | 0.00198 | 0.00196 | 0.00429 | 0.00434 |
| vbn_kick_uv | 2 uV | -1.2704 | -1.2705 | -3.0468 | -3.0477 |
| vcas_kick_mv | 0.2 mV | -0.016435 | -0.016435 | -0.033253 | -0.033252 |

Tone at tt:

| figure | allowed change | kit cells | d_cosim |
|---|---|---|---|
| sfdr_dbc | a tenth of the -60 dBc amplitude | 64.10 | 64.18 |
| hd3_dbc | a tenth of the -60 dBc amplitude | -64.10 | -64.18 |
| hd2_dbc, printed | | -87.83 | -83.23 |
| hd5_dbc, printed | | -81.08 | -86.00 |
| largest settled change (LSB), printed | | | 0.00009 |
| VBN kick at the first sample (uV), printed | | 0.131 | 0.131 |
| VCAS kick at the first sample (mV), printed | | 0.00009 | 0.00009 |

The worst spur and HD3 move by 0.5 % of the amplitude of a -60 dBc spur, where 10 % is allowed. HD2 and HD5 move by about 5 dB, but at -81 to -87 dBc that is an amplitude change of 3 % of the limit's. The even-order part most likely follows the lost spread between set and reset flops. These runs are on the 0.3 um switches and the doubled latch drivers, so the tone reads 64.1 dBc with either logic, not the 51.2 dBc of the last CI run recorded in the README.

Every judged figure agrees far inside a tenth of its limit at both corners, so the staircase and tone decks run the logic under d_cosim.

### CPU time and memory

CPU is user and system time of the whole `signoff sim` command from /usr/bin/time, so it includes loading the deck and the post script. Peak memory is its largest resident set. Time points are ngspice's accepted and rejected counts. Other jobs shared the machine, so the CPU times scatter by a few percent.

| run | corner | logic | CPU (min) | transient (min) | time points | peak memory (GB) |
|---|---|---|---|---|---|---|
| logic and latches | tt | kit cells | 2.14 | 1.79 | 952 + 173 | 4.41 |
| logic and latches | tt | d_cosim | 1.25 | 1.05 | 957 + 171 | 3.26 |
| staircase, eight codes | tt | kit cells | 3.95 | 2.82 | 932 + 163 | 6.49 |
| staircase, eight codes | tt | d_cosim | 3.06 | 2.01 | 942 + 151 | 5.34 |
| staircase, eight codes | ss_hot | kit cells | 4.09 | 2.61 | 890 + 117 | 6.49 |
| staircase, eight codes | ss_hot | d_cosim | 2.64 | 1.78 | 907 + 114 | 5.34 |
| tone | tt | kit cells | 19.92 | 18.30 | 6,133 + 1,045 | 6.49 |
| tone | tt | d_cosim | 13.21 | 12.31 | 6,210 + 949 | 5.34 |
| staircase, 64 codes | tt | kit cells | 17.41 | 15.65 | 5,390 + 931 | 6.49 |
| staircase, 64 codes | tt | d_cosim | 11.84 | 10.96 | 5,487 + 823 | 5.34 |

The last two rows are the product staircase deck at tt, once as committed through `signoff sim signoff/dac.toml staircase` and once as a copy that includes the kit-cell netlist instead. Their settled samples agree within 0.00004 LSB and their kicks within 0.0002 uV and 0.000001 mV. The time points stay within 2 % of the kit-cell runs, so the saving is the cost of each point: about 30 % of the transient and 1.15 GB of peak memory. Over the four staircase corners and the tone this should take about 30 CPU minutes off a CI run.
