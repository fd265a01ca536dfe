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
* isolates the array's VBN bus and its decoupling from the pin, carries no DC current
XRW IREF VBN sky130_fd_pr__res_generic_po w=2 l=2

* MIRRORED COPY
* Two unit elements copy 2 x I_LSB into the PMOS mirror that feeds the VCAS and VBT diodes, so neither diode closes a loop
XMK1 nk1 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMK2 nk2 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCK1 pd VCAS nk1 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCK2 pd VCAS nk2 AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* long PMOS for mirror accuracy at 20 uA
XPD pd pd AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC VCAS pd AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT VBT pd AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCAS DIODE
* Narrow long diode meant to set VCAS near VGS(cascode) + 0.42 V. It gives 1.60 V at tt, too high, and is to be
* resized from the gm/ID table (doc/notes/vcas-level.md)
XVC VCAS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VBT DIODE
* Tail reference of the clock receiver at 1/10 of its width, low Vdsat
XVT VBT VBT AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DECOUPLING
XDN1 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDN2 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC1 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC2 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
XDC3 AVSS VCAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58
.ends dac_bias
