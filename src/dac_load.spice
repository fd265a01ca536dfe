* dac_load
.subckt dac_load OUTP OUTN AVDD AVSS
* 50 ohm at 27 C from the kit resistor sweep, 0.5 mA/um at full scale
XRP AVDD OUTP sky130_fd_pr__res_generic_po w=20 l=20.6
XRN AVDD OUTN sky130_fd_pr__res_generic_po w=20 l=20.6
* 2 pF per side
XCP OUTP AVSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCN OUTN AVSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends dac_load
