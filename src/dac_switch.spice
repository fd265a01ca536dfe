* dac_switch
.subckt dac_switch COM OUTP OUTN GP GN AVSS weight=16
* PAIR
* 0.5 um per LSB keeps every pair at one current density, so COM sits at one VGS below the gate
XMP OUTP GP COM AVSS sky130_fd_pr__nfet_01v8 w={0.5*weight} l=0.15 ad={0.145*weight} as={0.145*weight} pd={weight+0.58} ps={weight+0.58}
XMN OUTN GN COM AVSS sky130_fd_pr__nfet_01v8 w={0.5*weight} l=0.15 ad={0.145*weight} as={0.145*weight} pd={weight+0.58} ps={weight+0.58}

* GATE PAD
* Pads every gate to 17 units of width, so each latch driver sees the same load and edge rate
XPP AVSS GP AVSS AVSS sky130_fd_pr__nfet_01v8 w={0.5*(17-weight)} l=0.15 ad={0.145*(17-weight)} as={0.145*(17-weight)} pd={17-weight+0.58} ps={17-weight+0.58}
XPN AVSS GN AVSS AVSS sky130_fd_pr__nfet_01v8 w={0.5*(17-weight)} l=0.15 ad={0.145*(17-weight)} as={0.145*(17-weight)} pd={17-weight+0.58} ps={17-weight+0.58}
.ends dac_switch
