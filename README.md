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
| dac_logic | rtl/dac_logic.sv, synthesised to sky130_fd_sc_hd by scripts/synth_logic.tcl |

## Results

Every figure below comes from one run of `signoff run signoff/dac.toml -j 3` on this tree (the same check as CI), which ended SIGNOFF OPEN. Every block is simulated as its transistor schematic, with the logic as sky130_fd_sc_hd cells at transistor level. No block is drawn yet, so no figure comes from an extracted layout, and the model rows are not measured yet.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| unit_sigma, sigma(I)/I over 30 fixed-seed samples | at most 1.0 % | 0.53 % | | | | schematic, mismatch bench |
| staircase, worst settled sample of the 64-code MSB staircase (LSB) | at most 1 | 0.019 | 0.040 | 0.032 | 0.022 | schematic, staircase bench |
| settling, 511 to 512 into 0.5 LSB (ns) | at most 8 | 1.31 | 1.77 | 1.81 | 1.00 | schematic, settle bench |
| power at 100 MS/s (mW) | at most 48 | 19.36 | | | | schematic, whole bench |
| function_typical, worst settled sample of 24 ten-bit codes (LSB) | at most 1 | 0.016 | | | | schematic, whole bench |
| inl, dnl, sfdr_10m, model_agreement | | not measured | | | | the model is not built yet |
| logic bench, reset test and flow rows | | not measured | | | | not built yet |

The project's own rows, from the same run:

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| full-scale current through OUTP, every source on OUTP (mA) | 9.8 to 10.2 | 10.000 | 9.998 | 9.998 | 10.002 | schematic, fullscale bench |
| full-scale current through OUTN, every source on OUTN (mA) | 9.8 to 10.2 | 10.000 | 9.998 | 9.998 | 10.002 | schematic, fullscale bench |
| unit source Vds - Vdsat, codes 0 and 1023 (mV) | at least 50 | 199 | 113 | 148 | 206 | schematic, bias bench |
| cascode Vds - Vdsat, codes 0 and 1023 (mV) | at least 50 | 321 | 240 | 116 | 486 | schematic, bias bench |
| weight-16 switch Vds - Vdsat, codes 0 and 1023 (mV) | at least 0 | 322 | 339 | 189 | 304 | schematic, bias bench |

Printed for information by the same run:

| figure | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|
| one LSB of V(OUTN) - V(OUTP) (mV) | 0.973 | 1.061 | 1.185 | 0.896 | settle |
| VBN kick at the first judged sample (uV, bound 20) | -7.5 | -13.6 | -14.7 | -9.7 | settle, staircase |
| VCAS kick at the first judged sample (mV, bound 2) | -0.31 | -0.23 | -0.36 | -0.45 | settle, staircase |
| lowest common node during the 511 to 512 step (V) | 0.839 | 0.592 | 0.647 | 1.083 | settle |
| spread of switch-gate crossing times, switches 32, B0, B3 (ps) | 56 | 124 | 79 | 32 | settle |
| VCAS (V) | 1.229 | 1.126 | 1.217 | 1.238 | bias |

The staircase at tt and its error against the endpoint line (staircase bench, schematic):

![staircase at tt](doc/staircase_tt.png)

### CPU time and memory

Each ngspice run uses one thread. The times are those ngspice reports for each run of the same signoff run, on an 8-core machine with three runs side by side. The whole run took 83 CPU minutes and 29 minutes of wall time; `.ci/run` on a clean clone, with the unit tests, took 87 CPU minutes and 31 minutes.

| bench | what runs | CPU per run | peak memory per run | runs in CI |
|---|---|---|---|---|
| mismatch | DC of bias, array, switches and loads | about 15 s | 2.1 GB | 30 samples at tt |
| bias | two DC points of the same core | 17 to 33 s | 2.1 GB | 4 corners |
| fullscale | two DC points of the same core | 18 to 28 s | 2.1 GB | 4 corners |
| settle | whole circuit, 95.5 ns | 2.6 to 3.2 min | 6.0 GB | 4 corners |
| staircase | whole circuit, 685.5 ns | 13.0 to 14.9 min | 6.0 GB | 4 corners |
| whole | whole circuit, 285.5 ns | 6.5 min | 6.0 GB | tt |

The levers that brought the transients into the CI budget, and the comparison runs that allowed them, are in the note "CPU time of the whole-circuit transients" under doc/notes.

### Open items

signoff/pending lists every row and part that is not met or not built yet, with its reason. In short: the real-number model and its rows, the logic's bench, reset test and flow, the drawn and extracted array with its element checker, the crossing bench, the four planted faults, the datasheet and the runs at the crossings outside the locked corners.

## Tools

The project needs the `signoff` command, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints. It also needs ngspice 45 built with KLU, Yosys with read_slang, Icarus Verilog, Magic (the element checker extracts the layout with it, and signoff runs it with netgen and KLayout for DRC, LVS and extraction), the sky130A PDK under $PDK_ROOT, and Python with numpy, pytest, matplotlib and gdstk.

## Use

- `make build` writes the array netlist and its layout, the logic netlist of kit cells, the top level and the benches' DC core.
- `make` builds and runs the main job: the ten-bit sequence and the 64-code staircase through the whole DAC at tt, with their figures printed and the staircase plot written to build/staircase_tt.png.
- `make test` runs the unit tests, `signoff run signoff/dac_array.toml` (the drawn array alone) and `signoff run signoff/dac.toml`, with `-j` taken from the free memory (6.9 GB per run).
- `make layout-plot` redraws doc/dac_array.png from the layout.
- `make crossings` runs the bias, fullscale, crossing and settle benches at the four crossings outside the locked corners (benches/crossings.toml) and prints their table, which doc/crossings.md records. It is not part of CI.
- `make reset-case` runs the settle bench with RST_N high through the operating point (tests/cases/settle_reset_at_zero.inc) and passes only when the bench refuses the run. It is not part of CI.
- `make tables` writes the gm/ID tables of nfet_01v8 and pfet_01v8 and the inverter delay table under build/tables/.
- `make stimulus` rewrites the benches' stimulus files under benches/stim/.
