# miygradientdac datasheet

miygradientdac is a 10-bit, 100 MS/s current-steering DAC for the transmit path of a SKY130 radio. It runs from 1.62 to 1.98 V over -40 to 85 C and sinks 10 mA full scale into a 50 ohm load per side. It is segmented as 6 unary bits and 4 binary bits, and every LSB of current comes from one unit element of a 32 x 32 array of cascoded nfet_01v8 sources. The elements are placed by the two-dimensional gradient-error tolerant switching scheme of "A 12-bit current steering DAC with 2-dimensional gradient-error tolerant switching scheme" (Journal of Semiconductors 31(10), 2010, Section 2), so linear and quadratic gradients cancel without trimming or calibration.

## Design

D[9:0] is registered on CKB by dac_logic, whose row-column encoder, T(8n+m) = a_m b_n + b_(n+1), turns the six MSBs into 63 thermometer lines. The four LSBs pass through the same two register stages. 67 latch drivers take the word on the rising edge of CK and drive the gates of 68 NMOS switch pairs with a crossing point shifted high, so both switches of a pair are never off together. Each pair steers one source of the array to OUTP or OUTN. Source k of array B (16 elements) is thermometer bit k, and source 64 is cut into the binary bits B3 to B0 (8, 4, 2 and 1 elements) and one dummy element BD that always goes to AVDD. dac_bias copies IREF into the array's gate bias VBN and sets the cascode bias VCAS from a separate diode fed by a mirrored copy of IREF. The copy's cascodes are gated from AVDD, so the bias leaves its zero-current state as soon as IREF arrives and reaches its operating point 20 to 33 us later. dac_clkbuf turns the differential clock into CK for the latches and CKB for the logic.

| block | what it is |
|---|---|
| dac_bias | wide-swing cascode bias, 8 reference elements, VCAS diode (W/L 0.8/1.5 um) fed by a mirrored copy of IREF through a W/L 40/2 PMOS mirror, about 88 pF of MOS decoupling on VBN and 440 pF on VCAS |
| dac_array | 1024 unit elements (W/L 5/5.2 um source, 5/0.5 um cascode) and a ring of 132 dummies, drawn at 7 x 20.5 um pitch, 208,772 um2, AVSS on met4 and met5 planes pinned along every edge |
| dac_switch | NMOS pair at L 0.3 um, 1 um per LSB at weight 16, every gate padded to the same load |
| dac_latch | master-slave latch with set and clear, driver stages with a 5:1 pull-up (4.2 um PMOS, 0.84 um NMOS) |
| dac_clkbuf | differential receiver and tapered inverters for CK and CKB |
| dac_load | kit poly resistor of 50 ohm and 2 pF MIM capacitor per side |
| dac_logic | encoder and two register stages, 164 sky130_fd_sc_hd cells, routed in 89 x 89 um |

![dac_array layout](dac_array.png)

![dac_logic routed](dac_logic.png)

## Ports

| port | direction | level | function |
|---|---|---|---|
| AVDD, AVSS | supply | 1.62 to 1.98 V | array, bias, switches, latches, clock buffer, loads. The array's AVSS planes (met4, met5) must be joined along at least two opposite edges, and the bias takes its ground at the array's AVSS |
| DVDD, DVSS | supply | 1.62 to 1.98 V | logic |
| IREF | input | 78.2 uA into the pin, within 10 % | reference current, from a source of 1 Gohm or more; full scale is 1023 x IREF / 8 |
| CLKP, CLKN | input | 0.8 Vpp differential or more about 0.9 V | sample clock, 100 MHz |
| D[9:0] | input | CMOS, offset binary | data, valid 0 to 2 ns after CK rises, taken on the next CK falling edge |
| RST_N | input | CMOS, low active | sets the logic and the latch drivers to mid-scale (code 512) |
| OUTP, OUTN | output | AVDD minus 0 to 0.5 V | code k sinks k x I_LSB through OUTP and 1023 - k through OUTN |

V(OUTN) - V(OUTP) = (2k - 1023) x I_LSB x R_L, so one LSB of the differential output is about 0.98 mV at 27 C. A code reaches the switches on the second CK rising edge after the one that launched it, 1.5 clock periods after R1 takes it. RST_N must stay low while the operating point is set and for at least one CK rising edge with the clock running, because it forces the latch outputs but the latches take the mid-scale word from the logic only on a clock edge (note "Latch state at reset release"). The flow times its release 1 to 5 ns after CK falls.

## Performance

The figures come from one run of `.ci/run` on a clean clone of this tree, which calls `signoff run` on signoff/dac_array.toml and signoff/dac.toml. dac_array is its extracted layout (Magic, capacitance only) in every bench, and the other blocks are transistor schematics with the logic as kit cells at transistor level. Model figures come from the real-number SystemVerilog model run by the model bench, with its unit current, spread, output resistance and step taken from block simulations at the same corner.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| unit sigma(I)/I of one element, B0, 30 fixed-seed samples | at most 1.0 % | 0.338 % | | | | extracted array, mismatch bench |
| 64-code MSB staircase, worst settled sample against the endpoint line (LSB) | at most 1 | 0.0035 | 0.0050 | 0.0071 | 0.0029 | extracted array, staircase bench |
| 511 to 512 settling into 0.5 LSB (ns) | at most 8 | 1.06 | 2.12 | 1.40 | 0.87 | extracted array, settle bench |
| power at 100 MS/s (mW) | at most 48 | 19.56 | | | | extracted array, whole bench |
| 24 ten-bit codes through the logic, worst settled sample (LSB) | at most 1 | 0.0031 | | | | extracted array, whole bench |
| INL, 99th percentile of 500 seeds (LSB) | at most 0.5 | 0.352 | 0.379 | 0.335 | 0.337 | model |
| DNL, 99th percentile of 500 seeds (LSB) | at most 0.5 | 0.149 | 0.154 | 0.145 | 0.145 | model |
| SFDR, 10 MHz at 100 MS/s, 1st percentile of 500 seeds, from period integrals (dBc) | at least 60 | 67.8 | 67.3 | 65.1 | 68.5 | model |
| model against the transistors' 64-code DC staircase, rms (LSB) | at most 0.3 | 0.0002 | 0.0002 | 0.0003 | 0.0002 | model and extracted array, model bench |
| stretch: INL, 99th percentile (LSB) | at most 0.3 | 0.352 | 0.379 | 0.335 | 0.337 | model, missed |
| stretch: SFDR, 1 MHz, from period integrals (dBc) | at least 70 | 73.1 | 71.8 | 73.8 | 73.8 | model |
| logic bench failures | 0 | 0 | | | | Icarus, RTL and model |
| MSB codes covered by the logic bench | at least 64 | 64 | | | | Icarus |
| unknown outputs after reset | 0 | 0 | | | | Icarus, RTL and kit-cell netlist |
| setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | 1.269 | | | | OpenROAD flow, routed logic |
| hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.207 | | | | OpenROAD flow, routed logic |
| router violations | 0 | 0 | | | | OpenROAD flow |
| full-scale current, every source on OUTP (mA) | 9.8 to 10.2 | 10.000 | 9.998 | 9.998 | 10.002 | fullscale bench |
| full-scale current, every source on OUTN (mA) | 9.8 to 10.2 | 10.000 | 9.998 | 9.998 | 10.002 | fullscale bench |
| unit source Vds - Vdsat (mV) | at least 50 | 146 | 144 | 170 | 140 | bias bench |
| cascode Vds - Vdsat (mV) | at least 50 | 364 | 234 | 115 | 504 | bias bench |
| weight-16 switch Vds - Vdsat (mV) | at least 0 | 310 | 309 | 150 | 316 | bias bench |
| switch gates' crossing level, rising and falling (fraction of the swing) | at least 0.55 | 0.822, 0.793 | 0.812, 0.774 | 0.846, 0.813 | 0.813, 0.788 | crossing bench |
| SFDR of a full-scale 10.94 MHz tone through the whole circuit, from period integrals (dBc) | at least 60 | 66.4 | 66.8 | 65.3 | 66.9 | extracted array, tone bench (the other corners outside CI by make tone-corners, run build/tone_corners on commit eecaada, whose circuit equals this tree's) |
| model's HD3 on the same record against the transistors' (dB apart) | at most 3 | 0.14 | | | | model and extracted array |
| 126 held-out DC codes predicted from code 0 alone, rms (LSB) | at most 0.3 | 0.0002 | 0.0002 | 0.0004 | 0.0002 | model and extracted array, model bench |
| start-up from zero, IREF's arrival to VBN and VCAS within 1 % (us) | at most 100 | 35.3 | 31.4 | 42.3 | 38.1 | startup bench |
| peak AVDD current during power-up at code 1023 over its settled value | at most 1.5 | 1.036 | 1.035 | 1.033 | 1.036 | startup bench |
| common-node capacitance of a weight-16 source (pF) | at most 1.10 at ss_hot | | | 1.059 | | model bench, extracted array |
| bias block's own devices, Vds - Vdsat (mV) | at least 50 | 146 | 120 | 173 | 137 | bias bench |
| VCAS diode current over 2 x IREF / 8 | 0.95 to 1.05 | 1.001 | 0.984 | 0.986 | 1.011 | bias bench |
| elements off their assigned bus | 0 | 0 | | | | element checker, extracted array |
| full scale with the bias grounded at the array's AVSS pin (mA) | 9.8 to 10.2 | 9.976 | 9.970 | 9.978 | 9.981 | array extracted with wire resistance |
| spread of the element source voltages (mV) | at most 0.2 | 0.078 | 0.078 | 0.078 | 0.078 | array extracted with wire resistance |

The unit sigma row is a single element, B0, over 30 fixed seeds. The unit's mismatch, to use for an INL estimate, is the spread of the 1024 elements within one fixed-seed draw: 0.455 % at tt and 0.397 to 0.549 % over the corners, from the model bench's DC run of the extracted array with the kit's mismatch (transistors; the model's parameters below).

The drawn array has no DRC error and matches its schematic in LVS. The stretch INL row is missed at every corner by 0.04 to 0.08 LSB. A trade on the model bench chose a unit of 3.2 times the area, drawn on its side with the bus trunks in a channel through the middle of the array, which gives 0.260 to 0.286 LSB with SFDR still at 64.3 dBc or more; that array is not drawn yet (note "Array trade for the stretch INL row"). The gradient alone gives 0.251 LSB, and the layout's own pattern from the array extracted with wire resistance gives 0.0014 LSB alone and 0.20 to 0.28 LSB with the mismatch. The SFDR rows are taken from each clock period's integral of V(OUTN) - V(OUTP), and the model carries the charge that recharges each source's common node at every step. That charge still sets HD3, lowest at ss_hot where 1 + A is 62.

The model's parameters, as measured by the model bench:

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| unit current (uA) | 9.804 | 9.808 | 9.799 | 9.802 |
| unit spread, 1024 elements of one fixed-seed draw (%) | 0.455 | 0.549 | 0.397 | 0.401 |
| element output resistance through its switch (Gohm) | 6.96 | 5.86 | 2.21 | 6.85 |
| load resistance (ohm) | 50.09 | 54.60 | 61.00 | 46.08 |
| step delay from CK rising (ns) | 0.42 | 0.64 | 0.59 | 0.33 |
| step time constant (ns) | 0.11 | 0.12 | 0.16 | 0.10 |
| common-node capacitance of a weight-16 source, with its coupling to the other buses (pF) | 1.010 | 1.048 | 1.059 | 0.979 |
| switch gain 1 + A at mid-scale, weight 16 | 69.5 | 76.0 | 62.3 | 66.2 |

Output current noise of I(OUTP) - I(OUTN), from a .noise analysis of the DC state (`signoff sim signoff/dac.toml noise`, extracted array, the other blocks as schematics, note "Output current noise"), in pA/sqrt(Hz):

| code, frequency | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 512, 1 MHz | 52.3 | 51.3 | 53.6 | 53.7 |
| 512, 10 MHz | 47.9 | 45.5 | 49.9 | 50.2 |
| 1023, 1 MHz | 188.7 | 212.8 | 174.5 | 176.2 |
| 1023, 10 MHz | 50.6 | 49.2 | 52.1 | 52.4 |

## Design review findings

The fourth review of the design, on the plan beyond the specification, raised these findings for the block as it stands (doc/design_review.rst has every row).

| finding | test | result |
|---|---|---|
| E1. The stretch INL row needs about 2.8 times the unit area, and longer buses would cost SFDR through the common-node capacitance | model bench on trial arrays at every corner and at ss_hot with IREF 10 % high (`make array-trade`), and a row on C_com at ss_hot | a unit on its side with a central trunk channel meets both on the model (0.286 LSB, 64.3 dBc at worst); not drawn yet, so the stretch row stays missed; C_com 1.059 pF against 1.10 pF |
| E5. Power-up overshot VBN and drew about 2.4 times full scale | startup bench at code 1023 with the outputs loaded, row on the peak AVDD current | met: at most 1.036 times settled at every corner and crossing, after start-up diodes in dac_bias |
| E6. Tone at ss_hot and ff_hot, glitch area, gradient-convention figures, noise | `make tone-corners`, the settle bench's glitch impulse, the noise bench | tone 65.3 and 66.9 dBc at ss_hot and ff_hot; glitch 1.60 pV s at tt; figures above |

## Curves

INL and DNL of the seed at the INL 99th percentile, tt (model bench):

![INL and DNL](model_inl_dnl.png)

Output spectrum of a 10 MHz tone at 100 MS/s for the seed that sets the SFDR figure, tt (model bench):

![10 MHz spectrum](model_spectrum_10m.png)

The 511 to 512 step against its 0.5 LSB band, tt (settle bench, extracted array):

![511 to 512 step](settle_tt.png)

The 64-code MSB staircase and its error against the endpoint line, tt (staircase bench, extracted array):

![staircase](staircase_tt.png)

## Changes from the published design

The reference design is a 12-bit DAC with 6 unary and 6 binary bits in a 0.18 um process at 1.8 V. We keep its 64-source unary array, its array A and B and its encoder, and change four things.

- Headroom. Each output swings 0.5 V below AVDD, and at 1.62 V and 85 C with the resistors at their high corner the output falls to about 1.01 V. A source, a cascode and a switch must all stay in saturation under it, so the 1 V overdrive of the reference design is out of reach. The unit source runs at gm/ID near 6 (overdrive near 0.33 V) and buys its matching with 26 um2 of area instead.
- Segmentation. 10 bits need only four binary bits. They are cut from the 64th unary source (8, 4, 2 and 1 elements, and one dummy) instead of a separate binary array, so every LSB of current shares the array's gradient cancellation. The binary elements of source 64 are chosen so that each bit's centroid sits as close to the array centre as the positions allow.
- Cascode bias. A plain cascode mirror would need one threshold more than the stack can give at 1.62 V. dac_bias is a wide-swing mirror whose VCAS diode adds the unit source's saturation voltage and a margin to a cascode's gate-source voltage. The diode is fed by a mirrored copy of IREF and tracks the cascode's threshold over the corners. The copy's cascodes take their gates from AVDD, because a copy gated from VCAS kept the bias at zero current after power-up. Eight start-up diodes give IREF a sink into the reference copies until VCAS is up, so VBN does not overshoot and the array turns on at its settled current (note "Power-up current").
- Output stage. The outputs connect straight to the switch drains, with no cascode between them. At 10 MHz the charge that recharges each source's common node at every step sets HD3, and that node follows its output by 1/(1 + A) of the switch. An active cascode under each output would hold the switch drains still, but at 1.62 V and -40 C its gate would have to sit within 40 mV of AVDD, and at 85 C it would leave the switch about 30 mV. The switches are drawn at L 0.3 um instead, twice the kit's minimum, which raises 1 + A at 10.9 MHz from 9 to 22 to between 62 and 76 over the corners (note "Output stage for 10 MHz SFDR").

## What is not covered

- Noise enters no transient. ngspice's devices are silent there, so the noise figures above are a small-signal estimate at two held codes.
- The 66 dBc of SFDR at 10 MHz that the design budgets is not reached at every corner; the 60 dBc of the specification is. HD3 from the common-node charge is still the largest spur.
- The array's wire resistance enters only its own DC bench (array_ground) and, through the element pattern it writes, the model. The whole-circuit benches use the array extracted with capacitance only.
- Every bench in CI feeds ideal supplies. The tone through a package network (1 nH and 0.5 ohm per supply pin, no board decoupling) gave 70.8 dBc at tt, outside CI (`make tone-supplies`).
- Only the array is drawn. The other blocks are simulated as schematics with estimated wire loads, and the logic as kit cells with its own routed parasitics only in the flow's timing.
- Linearity over 500 seeds, the 500-seed SFDR and the step response come from the model. The INL row scales each seed's gradient so that sequential switching along that seed's own gradient axis gives 4 LSB. With row-major sequential switching as the scale the same 500 seeds give 0.405 to 0.444 LSB over the corners, and with a quadratic gradient alone 1.037 to 1.043 LSB, because a quadratic gradient's residue grows with the outline's aspect ratio (2.9 here). Both come from the model bench of the clean-clone CI run in the README. Its agreement with the transistors is checked on the 64-code staircase and on 126 held-out codes at each corner, and its HD3 against the transistor tone bench at tt.
