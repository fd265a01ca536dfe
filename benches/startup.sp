miygradientdac bias start-up from zero with a late reference
.include src/dac_bias.spice
.include src/dac_clkbuf.spice
.include src/dac_load.spice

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

* ARRAY AT CODE 1023
* The 1024 unit sources and cascodes, lumped into eight stacks of 128 units with the same total gate area,
* drain into lumped dac_switch pairs at 1 um per LSB and L 0.3 um. The latch drivers run from AVDD, so at
* code 1023 every GP follows AVDD and every GN sits at AVSS, and the whole current, the dummy's unit
* included (0.1 %), comes from AVDD through the OUTP load. A stack must stay under the models' 1000 um of width

* Unit element and cascode, as in dac_array
.param unit_w=5 unit_l=5.2 cascode_w=5 cascode_l=0.5
.param stack=128
XLS1 lsrc1 VBN 0 0 sky130_fd_pr__nfet_01v8 w={stack*unit_w} l={unit_l} ad={0.29*stack*unit_w} as={0.29*stack*unit_w} pd={2*stack*unit_w+0.58} ps={2*stack*unit_w+0.58}
XLC1 lcom1 VCAS lsrc1 0 sky130_fd_pr__nfet_01v8 w={stack*cascode_w} l={cascode_l} ad={0.29*stack*cascode_w} as={0.29*stack*cascode_w} pd={2*stack*cascode_w+0.58} ps={2*stack*cascode_w+0.58}
XLP1 OUTP AVDD lcom1 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLN1 OUTN 0 lcom1 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLS2 lsrc2 VBN 0 0 sky130_fd_pr__nfet_01v8 w={stack*unit_w} l={unit_l} ad={0.29*stack*unit_w} as={0.29*stack*unit_w} pd={2*stack*unit_w+0.58} ps={2*stack*unit_w+0.58}
XLC2 lcom2 VCAS lsrc2 0 sky130_fd_pr__nfet_01v8 w={stack*cascode_w} l={cascode_l} ad={0.29*stack*cascode_w} as={0.29*stack*cascode_w} pd={2*stack*cascode_w+0.58} ps={2*stack*cascode_w+0.58}
XLP2 OUTP AVDD lcom2 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLN2 OUTN 0 lcom2 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLS3 lsrc3 VBN 0 0 sky130_fd_pr__nfet_01v8 w={stack*unit_w} l={unit_l} ad={0.29*stack*unit_w} as={0.29*stack*unit_w} pd={2*stack*unit_w+0.58} ps={2*stack*unit_w+0.58}
XLC3 lcom3 VCAS lsrc3 0 sky130_fd_pr__nfet_01v8 w={stack*cascode_w} l={cascode_l} ad={0.29*stack*cascode_w} as={0.29*stack*cascode_w} pd={2*stack*cascode_w+0.58} ps={2*stack*cascode_w+0.58}
XLP3 OUTP AVDD lcom3 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLN3 OUTN 0 lcom3 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLS4 lsrc4 VBN 0 0 sky130_fd_pr__nfet_01v8 w={stack*unit_w} l={unit_l} ad={0.29*stack*unit_w} as={0.29*stack*unit_w} pd={2*stack*unit_w+0.58} ps={2*stack*unit_w+0.58}
XLC4 lcom4 VCAS lsrc4 0 sky130_fd_pr__nfet_01v8 w={stack*cascode_w} l={cascode_l} ad={0.29*stack*cascode_w} as={0.29*stack*cascode_w} pd={2*stack*cascode_w+0.58} ps={2*stack*cascode_w+0.58}
XLP4 OUTP AVDD lcom4 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLN4 OUTN 0 lcom4 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLS5 lsrc5 VBN 0 0 sky130_fd_pr__nfet_01v8 w={stack*unit_w} l={unit_l} ad={0.29*stack*unit_w} as={0.29*stack*unit_w} pd={2*stack*unit_w+0.58} ps={2*stack*unit_w+0.58}
XLC5 lcom5 VCAS lsrc5 0 sky130_fd_pr__nfet_01v8 w={stack*cascode_w} l={cascode_l} ad={0.29*stack*cascode_w} as={0.29*stack*cascode_w} pd={2*stack*cascode_w+0.58} ps={2*stack*cascode_w+0.58}
XLP5 OUTP AVDD lcom5 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLN5 OUTN 0 lcom5 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLS6 lsrc6 VBN 0 0 sky130_fd_pr__nfet_01v8 w={stack*unit_w} l={unit_l} ad={0.29*stack*unit_w} as={0.29*stack*unit_w} pd={2*stack*unit_w+0.58} ps={2*stack*unit_w+0.58}
XLC6 lcom6 VCAS lsrc6 0 sky130_fd_pr__nfet_01v8 w={stack*cascode_w} l={cascode_l} ad={0.29*stack*cascode_w} as={0.29*stack*cascode_w} pd={2*stack*cascode_w+0.58} ps={2*stack*cascode_w+0.58}
XLP6 OUTP AVDD lcom6 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLN6 OUTN 0 lcom6 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLS7 lsrc7 VBN 0 0 sky130_fd_pr__nfet_01v8 w={stack*unit_w} l={unit_l} ad={0.29*stack*unit_w} as={0.29*stack*unit_w} pd={2*stack*unit_w+0.58} ps={2*stack*unit_w+0.58}
XLC7 lcom7 VCAS lsrc7 0 sky130_fd_pr__nfet_01v8 w={stack*cascode_w} l={cascode_l} ad={0.29*stack*cascode_w} as={0.29*stack*cascode_w} pd={2*stack*cascode_w+0.58} ps={2*stack*cascode_w+0.58}
XLP7 OUTP AVDD lcom7 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLN7 OUTN 0 lcom7 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLS8 lsrc8 VBN 0 0 sky130_fd_pr__nfet_01v8 w={stack*unit_w} l={unit_l} ad={0.29*stack*unit_w} as={0.29*stack*unit_w} pd={2*stack*unit_w+0.58} ps={2*stack*unit_w+0.58}
XLC8 lcom8 VCAS lsrc8 0 sky130_fd_pr__nfet_01v8 w={stack*cascode_w} l={cascode_l} ad={0.29*stack*cascode_w} as={0.29*stack*cascode_w} pd={2*stack*cascode_w+0.58} ps={2*stack*cascode_w+0.58}
XLP8 OUTP AVDD lcom8 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}
XLN8 OUTN 0 lcom8 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.3 ad={0.29*stack} as={0.29*stack} pd={2*stack+0.58} ps={2*stack+0.58}

* OUTPUT LOADS
XLOAD OUTP OUTN AVDD 0 dac_load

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
* The post script finds the time to the 1 % band, the peak supply current and the lowest output from the
* waveforms. The step ceiling of 100 ns resolves the few microseconds of the current peak
save v(vbn) v(vcas) v(outp) i(vavdd)
tran 100n 1m 0 100n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vbn) v(vcas) v(outp) i(vavdd)
rusage all
.endc
.end
