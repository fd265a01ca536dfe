* dac_clkbuf
.subckt dac_clkbuf CLKP CLKN VBT CK CKB AVDD AVSS
* RECEIVER
* Tail at 10x the VBT diode (161 to 203 uA over the corners and IREF range) slews the 50 fF first stage in well under 100 ps.
* Pair and loads at 4 um and minimum L switch fully on a 0.8 Vpp differential clock
XTL tail VBT AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=41.58 ps=41.58
XIP ra CLKP tail AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN ro CLKN tail AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA ra ra AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB ro ra AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CK TREE
* Taper of four per stage up to 67 latch clock pins, about 0.56 pF with the wire estimate
XA1N a1 ro AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XA1P a1 ro AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2N a2 a1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2P a2 a1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3N a3 a2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA3P a3 a2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA4N CK a3 AVSS AVSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XA4P CK a3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=96.58 ps=96.58

* CKB BRANCH
* Three stages from a2 make CKB the complement of CK for the logic's 77 flops
XB1N b1 a2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1P b1 a2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2N b2 b1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2P b2 b1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB3N CKB b2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB3P CKB b2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends dac_clkbuf
