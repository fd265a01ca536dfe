* dac_bias
.subckt dac_bias IREF VBN VCAS VBT AVDD AVSS
* REFERENCE COPIES
* Eight unit elements, each its own instance, sink the 78.2 uA reference at the array's own
* drain voltage because the diode is taken from the cascode drain (wide-swing mirror)
XMR1 nr1 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR2 nr2 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR3 nr3 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR4 nr4 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR5 nr5 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR6 nr6 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR7 nr7 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR8 nr8 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCR1 IREF VCAS nr1 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCR2 IREF VCAS nr2 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCR3 IREF VCAS nr3 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCR4 IREF VCAS nr4 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCR5 IREF VCAS nr5 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCR6 IREF VCAS nr6 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCR7 IREF VCAS nr7 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCR8 IREF VCAS nr8 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* START-UP BYPASS
* Until VCAS is up the reference cascodes are off and IREF has no other sink. It would charge VBN towards AVDD,
* and the array would turn on at about 2.4 times full scale when VCAS arrives. Each diode carries IREF / 8 into
* its reference copy meanwhile, which holds VBN within 65 mV of its operating point. Once the cascode lifts the
* copy's drain, the diodes sit 0.24 to 0.35 V below threshold and carry 7 to 70 nA in all. That current still
* flows through the copies, so VBN moves by less than 1 uV
XSU1 IREF IREF nr1 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSU2 IREF IREF nr2 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSU3 IREF IREF nr3 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSU4 IREF IREF nr4 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSU5 IREF IREF nr5 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSU6 IREF IREF nr6 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSU7 IREF IREF nr7 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSU8 IREF IREF nr8 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* VBN RESISTOR
* isolates the array's VBN bus and its decoupling from the pin, carries no DC current
XRW IREF VBN sky130_fd_pr__res_generic_po w=2 l=2

* MIRRORED COPY
* Two unit elements copy 2 x I_LSB into the PMOS mirror that feeds the VCAS and VBT diodes, so neither diode closes a loop
XMK1 nk1 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMK2 nk2 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Gates on AVDD, never on VCAS. The copy must conduct before VCAS exists, or the bias keeps a state with VCAS
* at 0 and the array off. They run in triode and pass the copy's current to the mirror
XCK1 pd AVDD nk1 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCK2 pd AVDD nk2 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* W/L 40/2 needs 1.07 to 1.32 V of source-gate voltage at 2 x I_LSB, so the copy's drain keeps 0.30 V at sf,
* -40 C and 1.62 V. L 2 holds the VCAS diode within 2 % of 2 x IREF / 8 with the outputs 0.34 to 1.2 V below AVDD
XPD pd pd AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPC VCAS pd AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPT VBT pd AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* VCAS DIODE
* Narrow and long at 2 x I_LSB so it adds the unit source's Vdsat and a margin to a cascode VGS: VCAS 1.09 to
* 1.28 V over the corners, the crossings and IREF +-10 % leaves every unit source 123 to 181 mV and every cascode
* 53 to 594 mV above Vdsat (53 mV at ss, 85 C with IREF high). Near the edge of saturation the unit source's Cgd
* couples its drain into VBN, so the source is given more than the 50 mV floor. 1.2 um2 holds the diode's own
* offset near 3 mV
XVC VCAS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.8 l=1.5 ad=0.232 as=0.232 pd=2.18 ps=2.18

* VBT DIODE
* Tail reference of the clock receiver at 1/10 of its width, low Vdsat
XVT VBT VBT AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DECOUPLING
* A code step moves every switch common node by about 18 mV through the switch's DIBL. The cascodes' Cgd puts
* that charge on VCAS, and the unit drains follow VCAS into VBN. About 440 pF on VCAS and 88 pF on VBN (VBN sits
* near threshold, below the oxide's 100 pF) keep the VBN kick at the first settled sample inside 20 uV with the
* extracted array, also at ff, 85 C and 1.62 V with the resistors high, where the common nodes move 33 mV
XDN1 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN2 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN3 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN4 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN5 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN6 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN7 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN8 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN9 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN10 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN11 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN12 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN13 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN14 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN15 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN16 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN17 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN18 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN19 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN20 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN21 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN22 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN23 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN24 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN25 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN26 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN27 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN28 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN29 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN30 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC1 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC2 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC3 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC4 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC5 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC6 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC7 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC8 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC9 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC10 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC11 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC12 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC13 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC14 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC15 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC16 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC17 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC18 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC19 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC20 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC21 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC22 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC23 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC24 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC25 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC26 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC27 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC28 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC29 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC30 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC31 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC32 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC33 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC34 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC35 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC36 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC37 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC38 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC39 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC40 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC41 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC42 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC43 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC44 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC45 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC46 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC47 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC48 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC49 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC50 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC51 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC52 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC53 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC54 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC55 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC56 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC57 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC58 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC59 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC60 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC61 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC62 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC63 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC64 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC65 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC66 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC67 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC68 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC69 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC70 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC71 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC72 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC73 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC74 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC75 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC76 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC77 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC78 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC79 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC80 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC81 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC82 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC83 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC84 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC85 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC86 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC87 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC88 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC89 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC90 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC91 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC92 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC93 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC94 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC95 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC96 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC97 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC98 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC99 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC100 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC101 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC102 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC103 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC104 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC105 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC106 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC107 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC108 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC109 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC110 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC111 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC112 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC113 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC114 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC115 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC116 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC117 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC118 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC119 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC120 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC121 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC122 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC123 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC124 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC125 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC126 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC127 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC128 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC129 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC130 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC131 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC132 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC133 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC134 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC135 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC136 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC137 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC138 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC139 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC140 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC141 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC142 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC143 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC144 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
.ends dac_bias
