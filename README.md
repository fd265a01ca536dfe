# miygradientdac

miygradientdac is a 10-bit, 100 MS/s current-steering transmit DAC for SKY130 at 1.8 V. It has 6 unary bits and 4 binary bits. All 1023 LSB of current (10 mA full scale into 50 ohm per side) come from one 32 x 32 array of cascoded nfet_01v8 unit elements. The elements are placed by the two-dimensional gradient-error tolerant switching scheme of "A 12-bit current steering DAC with 2-dimensional gradient-error tolerant switching scheme" (Journal of Semiconductors, 2010, Section 2), so INL is held without calibration.

## Block diagram

```
 D[9:0] --> dac_logic: R1 -> row/column encoder -> R2, clocked by CKB
                 |  T1..T63, L0..L3
                 v
 CLKP/N --> dac_clkbuf --CK--> dac_latch x67 --GP/GN--> dac_switch x68 --> OUTP/OUTN --> dac_load
                 |                                          ^                (50 ohm to AVDD, 2 pF, per side)
                 +--CKB--> dac_logic                         | S1..S63, B0..B3, BD
 IREF --> dac_bias --VBN, VCAS--> dac_array (32 x 32, dummy ring)
```

| block | file |
|---|---|
| dac_bias | src/dac_bias.spice |
| dac_array | build/array/dac_array.spice, written by array/gen_map.py, and its layout build/array/dac_array.gds, drawn by array/draw_array.py |
| dac_switch | src/dac_switch.spice |
| dac_latch | src/dac_latch.spice |
| dac_clkbuf | src/dac_clkbuf.spice |
| dac_load | src/dac_load.spice |
| dac_top | src/dac_top.spice, written by scripts/gen_top.py |
| dac_logic | rtl/dac_logic.sv, synthesised to sky130_fd_sc_hd by scripts/synth_logic.tcl, routed by flow/run_flow.py |
| model | model/dac_model.sv, the real-number model of everything from the latch inputs to the loads |

The datasheet is doc/datasheet.md.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this tree, which calls `signoff run signoff/dac_array.toml` with `-j 8` and `signoff run signoff/dac.toml` with `-j 3`, each taken from the free memory. Both ended SIGNOFF PASS. In every bench dac_array is its extracted layout (Magic, capacitance only) and the other blocks are their transistor schematics, with the logic as sky130_fd_sc_hd cells at transistor level, except in the staircase and tone benches, where the logic's RTL runs under d_cosim and drives every latch through a kit buffer cell (note "CPU time of the whole-circuit transients"). signoff's table calls such rows "met on the schematic", because not every block is drawn. Model rows come from the model bench, which simulates its own blocks at each corner and then runs the SystemVerilog model over 500 seeds.

Both SFDR figures, on the model and on transistors, are taken from each clock period's integral of V(OUTN) - V(OUTP), which is what a spectrum analyser sees below half the sample rate. The switches are now drawn at L 0.3 um and the array at a pitch of 7 x 20.5 um, which raised 1 + A of the switch from 9 to 22 to 62 to 76 and cut the common-node capacitance from 1.18 to 1.24 pF to 0.98 to 1.06 pF (note "Output stage for 10 MHz SFDR"). The 511 to 512 step settles in 0.87 to 2.12 ns; the glitch peak grew to 2.0 LSB at tt, through the gates' coupling into the outputs across the wider switches, the binary pairs crossing 13 to 26 ps after switch 32, and the lighter buses of the new pitch (note "Glitch of the 511 to 512 step"). No row judges it.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| unit_sigma, sigma(I)/I of one element, B0, over 30 fixed-seed samples | at most 1.0 % | 0.338 % | | | | extracted array, mismatch bench, in both configurations |
| staircase, worst settled sample of the 64-code MSB staircase (LSB) | at most 1 | 0.0035 | 0.0050 | 0.0071 | 0.0029 | extracted array, staircase bench, logic under d_cosim |
| settling, 511 to 512 into 0.5 LSB (ns) | at most 8 | 1.06 | 2.12 | 1.40 | 0.87 | extracted array, settle bench |
| power at 100 MS/s (mW) | at most 48 | 19.56 | | | | extracted array, whole bench |
| function_typical, worst settled sample of 24 ten-bit codes (LSB) | at most 1 | 0.0031 | | | | extracted array, whole bench |
| inl, 99th percentile of 500 seeds (LSB) | at most 0.5 | 0.352 | 0.379 | 0.335 | 0.337 | model, model bench |
| dnl, 99th percentile of 500 seeds (LSB) | at most 0.5 | 0.149 | 0.154 | 0.145 | 0.145 | model, model bench |
| sfdr_10m, 1st percentile of 500 seeds, from period integrals (dBc) | at least 60 | 67.8 | 67.3 | 65.1 | 68.5 | model, model bench |
| model_agreement, rms against the transistors' 64-code DC staircase (LSB) | at most 0.3 | 0.0002 | 0.0002 | 0.0003 | 0.0002 | model and extracted array, model bench |
| inl_stretch (LSB) | at most 0.3, stretch | 0.352 | 0.379 | 0.335 | 0.337 | model, missed, gates nothing |
| sfdr_1m_stretch, from period integrals (dBc) | at least 70, stretch | 73.1 | 71.8 | 73.8 | 73.8 | model, gates nothing |
| logic_bench, logic_codes, logic_reset | 0, at least 64, 0 | 0, 64, 0 | | | | Icarus: RTL and model, reset test on RTL and kit-cell netlist |
| logic_setup, logic_hold (ns) | at least 0 | 1.269, 0.207 | | | | OpenROAD flow, slow and fast libraries, 5 % derate |
| logic_routing | 0 | 0 | | | | OpenROAD flow |

The unit_sigma row reads a single element, B0. The unit's mismatch is the spread of all 1024 elements within one fixed-seed draw: 0.455 % at tt and 0.397 to 0.549 % over the corners, from the model bench's DC run of the extracted array with the kit's mismatch (transistors, same run). The model draws each seed's element errors with that spread, so the inl and dnl rows carry it.

The project's own rows, from the same run:

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| sfdr_tone, full-scale 10.94 MHz tone through the whole circuit, from period integrals (dBc) | at least 60 | 66.4 | | | | extracted array, tone bench, logic under d_cosim |
| sfdr_10m_aim, the model's 10 MHz SFDR against the budget's 66 dBc (dBc) | at least 66, stretch | 67.8 | 67.3 | 65.1 | 68.5 | model, missed at ss_hot, gates nothing |
| tone_hd3, its third harmonic (dBc) | at most -60 | -66.4 | | | | extracted array, tone bench |
| model_tone_hd3, the model's third harmonic on the same record (dBc) | at most -60 | -66.6 | | | | model, model bench |
| tone_agreement_db, the two HD3 figures apart (dB), a goal | at most 3 | 0.14 | | | | model and extracted array |
| heldout_agreement, 126 DC codes predicted from code 0 alone, rms (LSB) | at most 0.3 | 0.0002 | 0.0002 | 0.0004 | 0.0002 | model and extracted array, model bench |
| full-scale current through OUTP, every source on OUTP (mA) | 9.8 to 10.2 | 10.000 | 9.998 | 9.998 | 10.002 | fullscale bench |
| full-scale current through OUTN, every source on OUTN (mA) | 9.8 to 10.2 | 10.000 | 9.998 | 9.998 | 10.002 | fullscale bench |
| unit source Vds - Vdsat, codes 0 and 1023 (mV) | at least 50 | 146 | 144 | 170 | 140 | bias bench |
| cascode Vds - Vdsat, codes 0 and 1023 (mV) | at least 50 | 364 | 234 | 115 | 504 | bias bench |
| weight-16 switch Vds - Vdsat, codes 0 and 1023 (mV) | at least 0 | 310 | 309 | 150 | 316 | bias bench |
| bias_saturation, the bias block's own devices, Vds - Vdsat (mV) | at least 50 | 146 | 120 | 173 | 137 | bias bench |
| vcas_diode_current, the VCAS diode's current over 2 x IREF / 8 | 0.95 to 1.05 | 1.001 | 0.984 | 0.986 | 1.011 | bias bench |
| startup_time, IREF's arrival to VBN and VCAS within 1 %, from zero (us) | at most 100 | 35.3 | 31.4 | 42.3 | 38.1 | startup bench |
| startup_current, peak AVDD current during power-up at code 1023 over its settled value | at most 1.5 | 1.036 | 1.035 | 1.033 | 1.036 | startup bench, lumped array with its switches and loads |
| common_node_capacitance, C_com of a weight-16 source (pF) | at most 1.10, at ss_hot | | | 1.059 | | model, model bench |
| switch gates' crossing level when GP rises (fraction of the swing) | at least 0.55 | 0.822 | 0.812 | 0.846 | 0.813 | crossing bench |
| switch gates' crossing level when GP falls (fraction of the swing) | at least 0.55 | 0.793 | 0.774 | 0.813 | 0.788 | crossing bench |
| elements off their assigned bus | at most 0 | 0 | | | | element checker on the extracted array, signoff/dac_array.toml |
| array_fullscale, full scale with the bias grounded at the array's AVSS pin (mA) | 9.8 to 10.2 | 9.976 | 9.970 | 9.978 | 9.981 | array extracted with wire resistance, array_ground bench |
| array_ground_spread, spread of the 1024 source voltages (mV) | at most 0.2 | 0.078 | 0.078 | 0.078 | 0.078 | array extracted with wire resistance, array_ground bench |
| array_pattern_drift, against array/element_pattern.csv | at most 0.0005 | 1.5e-7 | | | | array extracted with wire resistance, array_ground bench |

signoff/dac_array.toml also holds the drawn array to zero DRC errors (KLayout deck and Magic's full rules) and an LVS match, both met: 2,312 devices and 71 ports match. The array takes 208,772 um2 and its extracted wiring 36.4 pF. A second copy of the drawing is extracted with wire resistance for the array_ground bench (note "Ground of the array"). The five planted faults failed their rows at every corner they run at:

| fault | patch | row | figure under the fault |
|---|---|---|---|
| latch driver's last stage with its widths exchanged, so the gates cross low | signoff/faults/latch_crossing.patch | crossing_rise, crossing_fall | 0.11 to 0.14 and 0.09 to 0.10 |
| two elements with exchanged bus tracks, which LVS accepts | signoff/faults/array_swap.patch | element_placement | 2 misplaced |
| encoder row code compared with > where >= belongs | signoff/faults/encoder_off_by_one.patch | logic_bench | 6844 failures |
| VCAS diode 8 um wide where 0.8 um belongs | signoff/faults/cascode_bias.patch | inl | 0.57 to 0.79 LSB |
| the copy's cascodes gated from VCAS again, which keeps VCAS at 0 and the array off | signoff/faults/bias_startup.patch | startup_time | 997 us, the record's length after IREF, at every corner |

Printed for information by the same run:

| figure | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|
| one LSB of V(OUTN) - V(OUTP) (mV) | 0.973 | 1.061 | 1.185 | 0.896 | settle |
| VBN kick at the first judged sample of the settle bench (uV, bound 20) | -1.7 | -2.0 | -3.8 | -1.6 | settle |
| VCAS kick at the first judged sample of the settle bench (mV, bound 2) | -0.017 | -0.017 | -0.033 | -0.016 | settle |
| largest distance from the final level during the 511 to 512 step (LSB) | 2.01 | 2.15 | 1.67 | 1.99 | settle |
| glitch impulse of the 511 to 512 step, area of the error outside 0.5 LSB, and its net area (pV s) | 1.60, -0.77 | 2.29, -1.13 | 2.37, -1.34 | 1.27, -0.52 | settle |
| lowest common node during the 511 to 512 step (V) | 0.843 | 0.638 | 0.683 | 1.039 | settle |
| spread of switch-gate crossing times, switches 32, B0, B3 (ps) | 26 | 31 | 39 | 24 | settle |
| lowest common node during the crossing steps (V) | 0.890 | 0.649 | 0.697 | 1.134 | crossing |
| latch delay, CK to the gates' crossing (ns) | 0.64 | 0.98 | 0.92 | 0.49 | crossing |
| VCAS, VBN (V) | 1.167, 0.827 | 1.163, 0.853 | 1.243, 0.839 | 1.160, 0.804 | bias |
| unit current, mean of 1024 elements with the kit's mismatch (uA) | 9.804 | 9.808 | 9.799 | 9.802 | model bench, DC run of the extracted array |
| unit spread of the same 1024 elements (%) | 0.455 | 0.549 | 0.397 | 0.401 | model bench, DC run of the extracted array |
| element output resistance through its switch (Gohm) | 6.96 | 5.86 | 2.21 | 6.85 | model |
| step delay from CK rising and time constant (ns) | 0.42, 0.11 | 0.64, 0.12 | 0.59, 0.16 | 0.33, 0.10 | model |
| common-node capacitance of a weight-16 source, with its bus coupling (pF) | 1.010 | 1.048 | 1.059 | 0.979 | model |
| switch gain 1 + A at mid-scale, weight 16 | 69.5 | 76.0 | 62.3 | 66.2 | model |
| HD3 of a 10 MHz and a 1 MHz tone, no element error (dBc) | -68.9, -92.5 | -68.6, -91.9 | -65.8, -87.4 | -69.5, -93.5 | model |
| HD3 on the tone bench's record (dBc) | -66.6 | -66.3 | -64.0 | -67.0 | model |
| INL 99th percentile with the row-major scale and with a quadratic gradient alone (LSB) | 0.417, 1.039 | 0.444, 1.043 | 0.405, 1.037 | 0.406, 1.037 | model |
| INL 99th percentile with the layout's own pattern in place of the seeded gradient, and with both (LSB) | 0.232, 0.351 | 0.280, 0.379 | 0.203, 0.335 | 0.205, 0.336 | model, pattern from array/element_pattern.csv |
| INL of the gradient alone, 99th percentile, own-axis and row-major scale (LSB) | 0.251, 0.371 | | | | model, the same at every corner |
| tone: HD2, HD5, and SFDR from settled samples and from the ideal codes (dBc) | -82.2, -87.7, 72.8, 72.8 | | | | tone |

The element output resistance and the step delay and time constant in the previous README came from an earlier run. The model bench on commit 6242c6d, before any change recorded here, gives 7.38 Gohm, 0.42 ns and 0.11 ns at tt (run build/old_model), close to the figures above. The start-up diodes add devices to dac_bias, so the kit's mismatch draws shift, which moved the model's SFDR by about 0.1 dB; the unit_sigma figure, one element over 30 seeds, moves from draw to draw.

SFDR at 10 MHz meets the 60 dBc row at every corner on the model (65.1 to 68.5 dBc) and at tt on transistors (66.4 dBc), with the model's HD3 within 0.14 dB of the transistors'. Outside CI, `make tone-corners` gave 66.8, 65.3 and 66.9 dBc at ss_cold, ss_hot and ff_hot (transistors, extracted array, run build/tone_corners on commit eecaada, whose circuit equals this tree's), against 62.0 and 64.3 dBc at ss_hot and ff_hot on the former pitch. HD3 still sets SFDR everywhere, and the 66 dBc that the budget aims at is missed at ss_hot (65.1 dBc on the model, 65.3 dBc on transistors), where 1 + A is lowest. An active cascode under each output does not fit the 1.62 V headroom (note "Output stage for 10 MHz SFDR").

The staircase at tt and its error against the endpoint line (staircase bench, extracted array, the same CI run):

![staircase at tt](doc/staircase_tt.png)

The drawn array (array/draw_array.py, plotted by array/plot_array.py):

![dac_array layout](doc/dac_array.png)

The bias, fullscale, crossing and startup benches at twelve crossings of process, temperature, passives and 1.62 V outside the locked corners, and at IREF 10 % low and high, meet every row, and so does the settle bench at the first four of those crossings (settling 1.04 to 2.08 ns, VBN kick within 4.3 uV); doc/crossings.md has the tables. The full-scale rows read 9.0 and 11.0 mA at the IREF ends by construction, since full scale is 1023 x IREF / 8.

### Review findings E1, E5 and E6

The fourth design review, on the plan beyond the specification, asked for these tests (doc/design_review.rst has every row).

| finding | test or run | result |
|---|---|---|
| E1. The stretch INL row needs about 2.8 times the unit area, and longer buses would cost SFDR through the common-node capacitance | `make array-trade`: the model bench on today's array and 14 trials at the four corners and at ss_hot with IREF 10 % high (model, today's extraction resized, bus capacitance scaled from its extracted capacitance per um); row common_node_capacitance at ss_hot in CI | The chosen trial (unit W 8.94 um, L 9.30 um on its side, trunks in a channel between columns 16 and 17) gives 0.260 to 0.286 LSB and at least 64.3 dBc with C_com 1.094 pF at ss_hot (note "Array trade for the stretch INL row"). It is not drawn yet, so inl_stretch still reads 0.335 to 0.379 LSB and stays pending. C_com reads 1.059 pF against the 1.10 pF row in this CI run |
| E5. Power-up overshot VBN to 1.41 V and drew about 2.4 times full scale | startup bench at code 1023 with the switches and loads, row startup_current at every corner in CI and at the 17 crossings (run build/crossings_bias, note "Power-up current") | Met after eight start-up diodes were added to dac_bias: peak AVDD current 1.033 to 1.036 times settled at the corners and 1.029 to 1.036 at the crossings, VBN at most 64 mV above its operating point. The start-up fault still fails startup_time. Wake from sleep is not run, since no sleep mode exists |
| E6. The tone at ss_hot and ff_hot on the final tree, the glitch area, the datasheet's convention figures and a noise figure | `make tone-corners` (run build/tone_corners on commit eecaada, whose circuit equals this tree's), the settle bench's glitch impulse and `make glitch-10p`, the noise bench at every corner (`signoff sim signoff/dac.toml noise`, outside CI, since no row reads it) | Tone 66.8, 65.3 and 66.9 dBc at ss_cold, ss_hot and ff_hot on this tree (transistors, extracted array, outside CI). Glitch at tt 1.60 pV s (1.57 pV s with `tran 10p`, note "Glitch of the 511 to 512 step"). Output noise in the datasheet (note "Output current noise") |

### CPU time and memory

Each ngspice run uses one thread. All of `.ci/run` on a clean clone of this tree took 201 CPU minutes (/usr/bin/time: 11,698 s user and 354 s system) and 82 minutes of wall time, over both budgets (200 CPU minutes, 60 minutes on 8 cores). Other simulations shared the machine during that run (layout checks of the array drawing, and two model and bias runs near its end), and each whole-circuit run took 1.3 to 1.7 times its time in the previous clean-clone run (staircase 13.6 to 15.9 min against 11.8 min at tt, settle 5.5 to 6.3 min against 3.6 to 4.1 min, tone 20.1 min against 13.2 min). The array's configuration now runs with `-j 8` and took 7.5 minutes. The tone at tt started only after the four staircase and four settle runs and the whole run, and ran alone for its last 17 minutes, which set the end of the wall time. The budget is not shown to hold, and is listed in signoff/pending until a CI run on an otherwise idle machine, with the tone started first, measures it. The unit tests run beside the sign-off runs, the model is built with Verilator (note "CPU time of the model bench"), and the staircase and tone run the logic under d_cosim. The figures below are from the runs that measured each change, at tt unless stated; the CI run prints no per-bench CPU time for every bench.

| bench | what runs | CPU per run | peak memory per run | runs in CI |
|---|---|---|---|---|
| mismatch | DC of bias, array, switches and loads | about 20 s | 2.1 GB | 30 samples at tt, in each of the two configurations |
| bias | two DC points of the same core with element replicas | about 30 s | 2.25 GB | 4 corners |
| fullscale | two DC points of the same core | about 30 s | 2.25 GB | 4 corners |
| startup | dac_bias, the lumped array with its switches at code 1023 and the loads, 1 ms from zero | 11 s | 0.23 GB | 4 corners, and 4 more under the start-up fault |
| noise | .noise of bias, array, switches and loads at codes 512 and 1023, 1 and 10 MHz | 45 to 60 s | 2.25 GB | none: no row reads it, so signoff skips it; `signoff sim signoff/dac.toml noise` runs it |
| crossing | one latch, one weight-16 switch with 16 elements, bias, clock buffer and loads, 32 ns | 2 to 3 s | 0.15 GB | 4 corners, and 4 more under each of the two crossing faults |
| settle | whole circuit, 95.5 ns | 3.6 to 4.1 min | 6.5 GB | 4 corners |
| staircase | whole circuit with the logic under d_cosim, 685.5 ns | 11.8 min (tt) | 5.34 GB | 4 corners |
| whole | whole circuit, 285.5 ns | 8.9 min | 6.5 GB | tt |
| tone | whole circuit with the logic under d_cosim, 765.5 ns | 13.2 min | 5.34 GB | tt |
| model | one DC sweep of 128 codes with the kit's mismatch and three AC points (about 45 s), a unit step of one switch cell (about 50 s), then 500 seeds and the tones of the model built by Verilator (about 22 s) | 2.0 to 2.3 min | 2.31 GB | 4 corners, and 4 more under the cascode-bias fault |
| logic | logic bench and reset test in Icarus, RTL and kit-cell netlist | about 5 s | small | once, and again under the encoder fault |
| flow | OpenROAD flow of dac_logic to detailed routing, then timing at the slow and fast corners | 107 s on 2 cores | 0.63 GB | once |
| array layout | DRC, LVS, extraction and the element checker | 18, 16, 16 and 2 s | 0.53 GB | once, and the checker again under the array-swap fault |
| array_ground | DC of the bias and the array extracted with wire resistance (about 290,000 resistors) | about 2.1 to 2.4 min | 2.39 GB | 4 corners, in signoff/dac_array.toml |
| tone_supplies | the tone deck at tt through 1 nH and 0.5 ohm per supply pin, 21,848 + 8,600 points | 70.6 min | 5.34 GB | none, `make tone-supplies` |
| settle_10p | the settle deck with `tran 10p`, 9,696 points | 19.6 min | 6.49 GB | none, `make glitch-10p` |
| tone_cut, tone_cut_ref | the tone deck cut to 24 periods (365.5 ns) at ss_cold, CI settings and Sparse with reltol 1e-4 and `tran 100p` | 8.1 and 44.2 min | 5.34 GB | none, `make levers` |

The bias and fullscale times come from the same runs on the bias branch (about 30 s each); their CI runs do not print their own. The levers that brought the transients into the CI budget, and the comparison runs that allowed them, are in the note "CPU time of the whole-circuit transients" under doc/notes. Its comparison at ss_cold on the current latch, array and decoupling kept every lever for the settle deck. The tone deck is compared only on a cut record so far, which leaves the lever unproven there.

### Open items

signoff/pending lists every row and part that is not met or not built yet, with its reason:

- the stretch rows inl_stretch and sfdr_10m_aim, which gate nothing;
- the array that the trade for the stretch INL row chose (note "Array trade for the stretch INL row"), which is not drawn yet;
- the tone's solver comparison (`make levers`), which so far covers only a cut record at ss_cold (note "CPU time of the whole-circuit transients");
- the start-up run on waking from sleep, since no sleep mode exists yet.

The tone through 1 nH and 0.5 ohm in each supply pin (`make tone-supplies`, tt, outside CI) gave 70.8 dBc of SFDR, against 66.4 dBc with ideal supplies (note "Full-scale tone through the whole circuit").

The CI run of this tree took 201 CPU minutes and 82 minutes of wall time, over both budgets, on a shared machine (see above).

## Tools

The project needs the `signoff` command, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints. It also needs ngspice 45 built with KLU, Yosys with read_slang, Icarus Verilog 13 (the logic bench and the reset test, which also reads the kit's Verilog models of sky130_fd_sc_hd), Verilator 5 (the model bench builds the model with it), OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (the routed flow of the logic, platform sky130hd), Magic (the element checker extracts the layout with it, and signoff runs it with netgen and KLayout for DRC, LVS and extraction), `patch`, the sky130A PDK under $PDK_ROOT, and Python with numpy, pytest, matplotlib and gdstk. `make plots` also uses Pillow, which comes with matplotlib.

## Use

- `make build` writes the array netlist and its layout, the logic netlist of kit cells, the top level and the benches' DC core.
- `make` builds and runs the main job: the ten-bit sequence and the 64-code staircase through the whole DAC at tt, with their figures printed and the staircase plot written to build/staircase_tt.png.
- `make test` runs the unit tests, `signoff run signoff/dac_array.toml` (the drawn array alone) and `signoff run signoff/dac.toml`, with `-j` taken from the free memory (6.9 GB per run).
- `make layout-plot` redraws doc/dac_array.png from the layout.
- `make flow` runs the OpenROAD flow of dac_logic into build/flow and prints its slack and violations.
- `make plots` redraws the datasheet's curves (doc/settle_tt.png, doc/staircase_tt.png, doc/model_inl_dnl.png, doc/model_spectrum_10m.png, doc/dac_logic.png) from the runs of the last `make signoff`.
- `make crossings` runs the bias, fullscale, crossing and settle benches at the four crossings outside the locked corners, and the bias, fullscale, crossing and startup benches at sf and fs at 1.62 V and at IREF 10 % low and high (benches/crossings.toml), and prints their tables, which doc/crossings.md records. It is not part of CI.
- `make tone-corners` runs the tone bench at ss_cold, ss_hot and ff_hot, outside CI.
- `make array-trade` runs the model bench on every trial array of scripts/array_trials.json at the four corners and at ss_hot with IREF 10 % high, and writes build/trade/table.md (note "Array trade for the stretch INL row"). It is not part of CI.
- `make tone-supplies` runs the tone at tt with 1 nH and 0.5 ohm in series with each supply pin (benches/package.inc), outside CI.
- `make levers` runs the tone deck at ss_cold, cut after 24 periods of its record, with the CI's solver settings and with the reference settings (Sparse 1.3, reltol 1e-4, `tran 100p`), and compares each clock period's integral. `make levers-settle` runs the settle deck the same way with `tran 10p`. Neither is part of CI.
- `make glitch-10p` runs the settle deck at tt with `tran 10p` and nothing else changed, for the glitch figures, outside CI.
- `make reset-case` runs the settle bench with RST_N high through the operating point (tests/cases/settle_reset_at_zero.inc) and passes only when the bench refuses the run. It is not part of CI.
- `make tables` writes the gm/ID tables of nfet_01v8 and pfet_01v8 and the inverter delay table under build/tables/.
- `make stimulus` rewrites the benches' stimulus files under benches/stim/.
