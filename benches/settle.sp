miygradientdac 511 to 512 settling
.include src/dac_bias.spice
.include build/array/dac_array.spice
.include src/dac_switch.spice
.include src/dac_latch.spice
.include src/dac_clkbuf.spice
.include src/dac_load.spice
.include build/logic/dac_logic.spice
.include src/dac_top.spice
.include benches/dut.inc
.include benches/stim/settle.inc

.control
save v(outp) v(outn) v(avdd) v(dvdd) i(vavdd) i(vdvdd) v(xdut.vbn) v(xdut.vcas) v(xdut.s32) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.gp32) v(xdut.gn32) v(xdut.gpb0) v(xdut.gnb0) v(xdut.gpb3) v(xdut.gnb3)
tran 10p 135.5n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(outp) v(outn) v(avdd) v(dvdd) i(vavdd) i(vdvdd) v(xdut.vbn) v(xdut.vcas) v(xdut.s32) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.gp32) v(xdut.gn32) v(xdut.gpb0) v(xdut.gnb0) v(xdut.gpb3) v(xdut.gnb3)
.endc
.end
