* dac_switch
.subckt dac_switch COM OUTP OUTN GP GN AVSS w=8
* PAIR
* 0.5 um per LSB at weight 16 puts the common node one VGS below the gate. Narrow pairs need more than their
* share of width for the same VGS, so the binary widths in scripts/gen_top.py were set by simulation
XMP OUTP GP COM AVSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XMN OUTN GN COM AVSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

* GATE PAD
* Pads every gate to 8.5 um of width, so each latch driver sees the same load and edge rate
XPP AVSS GP AVSS AVSS sky130_fd_pr__nfet_01v8 w={8.5-w} l=0.15 ad={0.29*(8.5-w)} as={0.29*(8.5-w)} pd={2*(8.5-w)+0.58} ps={2*(8.5-w)+0.58}
XPN AVSS GN AVSS AVSS sky130_fd_pr__nfet_01v8 w={8.5-w} l=0.15 ad={0.29*(8.5-w)} as={0.29*(8.5-w)} pd={2*(8.5-w)+0.58} ps={2*(8.5-w)+0.58}
.ends dac_switch
