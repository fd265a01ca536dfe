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
| dac_array | build/array/dac_array.spice, written by array/gen_map.py |
| dac_switch | src/dac_switch.spice |
| dac_latch | src/dac_latch.spice |
| dac_clkbuf | src/dac_clkbuf.spice |
| dac_load | src/dac_load.spice |
| dac_top | src/dac_top.spice, written by scripts/gen_top.py |
| dac_logic | rtl/dac_logic.sv, synthesised to sky130_fd_sc_hd by scripts/synth_logic.tcl |

## Results

Figures from `signoff run signoff/dac.toml` at tt, on the schematic (no layout is drawn yet).

| row | figure | limit | source |
|---|---|---|---|
| unit_sigma | sigma(I)/I = 0.50 % over 30 fixed-seed samples | at most 1.0 % | schematic, mismatch bench |

Every other row of the specification is open and listed in signoff/pending. The whole-circuit transient decks (staircase, settle, whole) are written but have not been run yet, so no transient figure is reported.

## Tools

The project needs the `signoff` command, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list. It also needs ngspice, Yosys with read_slang, Icarus Verilog and the sky130A PDK under $PDK_ROOT, and Python with numpy, pytest and matplotlib.

## Use

- `make` builds the array netlist, the logic netlist and the top level.
- `make test` runs the unit tests and `signoff run signoff/dac.toml`.
