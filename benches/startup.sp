miygradientdac bias start-up from zero with a late reference
.include src/dac_bias.spice
.include src/dac_clkbuf.spice

* SUPPLY AND REFERENCE
* The operating point takes the DC values, the transient the ramps. AVDD rises in 1 us and IREF
* arrives 2 us after it has settled
.param iref=78.2u
VAVDD AVDD 0 DC {vdd} PWL(0 0 1u {vdd})

* The reference comes out of a PMOS mirror, as from an upstream bias block, so IREF can never be
* pulled above AVDD while the bias sinks nothing. Its own ideal sink is outside the IP
ISET nset 0 DC {iref} PWL(0 0 3u 0 3.1u {iref})
XSD nset nset AVDD AVDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSO IREF nset AVDD AVDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
CREF AVDD IREF 1p

XBIAS IREF VBN VCAS VBT AVDD 0 dac_bias

* ARRAY LOAD
* The 1024 unit sources and their cascodes, lumped into eight stacks of the same total gate area (the kit's
* models stop at 1000 um). The drains sit on AVDD in place of the switches and loads, because the cascodes
* are saturated either way, so VBN and VCAS see the gate capacitance of the array in its working state
XLS1 lsrc1 VBN 0 0 sky130_fd_pr__nfet_01v8 w=640 l=5.2 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLC1 AVDD VCAS lsrc1 0 sky130_fd_pr__nfet_01v8 w=640 l=0.5 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLS2 lsrc2 VBN 0 0 sky130_fd_pr__nfet_01v8 w=640 l=5.2 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLC2 AVDD VCAS lsrc2 0 sky130_fd_pr__nfet_01v8 w=640 l=0.5 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLS3 lsrc3 VBN 0 0 sky130_fd_pr__nfet_01v8 w=640 l=5.2 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLC3 AVDD VCAS lsrc3 0 sky130_fd_pr__nfet_01v8 w=640 l=0.5 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLS4 lsrc4 VBN 0 0 sky130_fd_pr__nfet_01v8 w=640 l=5.2 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLC4 AVDD VCAS lsrc4 0 sky130_fd_pr__nfet_01v8 w=640 l=0.5 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLS5 lsrc5 VBN 0 0 sky130_fd_pr__nfet_01v8 w=640 l=5.2 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLC5 AVDD VCAS lsrc5 0 sky130_fd_pr__nfet_01v8 w=640 l=0.5 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLS6 lsrc6 VBN 0 0 sky130_fd_pr__nfet_01v8 w=640 l=5.2 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLC6 AVDD VCAS lsrc6 0 sky130_fd_pr__nfet_01v8 w=640 l=0.5 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLS7 lsrc7 VBN 0 0 sky130_fd_pr__nfet_01v8 w=640 l=5.2 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLC7 AVDD VCAS lsrc7 0 sky130_fd_pr__nfet_01v8 w=640 l=0.5 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLS8 lsrc8 VBN 0 0 sky130_fd_pr__nfet_01v8 w=640 l=5.2 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XLC8 AVDD VCAS lsrc8 0 sky130_fd_pr__nfet_01v8 w=640 l=0.5 ad=185.6 as=185.6 pd=1280.58 ps=1280.58

* CLOCK RECEIVER
* VBT drives the receiver's real tail. The clock inputs sit still at one logic state through 50 ohm
VCP clkp_drive 0 1.1
VCN clkn_drive 0 0.7
RCP clkp_drive CLKP 50
RCN clkn_drive CLKN 50
XCLK CLKP CLKN VBT CK CKB AVDD 0 dac_clkbuf

.control
set num_threads=1

* OPERATING POINT
op
let vbn_v = v(vbn)
let vcas_v = v(vcas)
print vbn_v
print vcas_v

* START FROM ZERO
* The post script finds the time to the 1 % band from the waveforms. A 1 us step ceiling resolves it to
* well under the row's limit
save v(vbn) v(vcas)
tran 100n 1m 0 1u uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vbn) v(vcas)
rusage all
.endc
.end
