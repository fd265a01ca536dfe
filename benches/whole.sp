miygradientdac whole at 100 MS/s
.include src/dac_bias.spice
.include build/array/dac_array.spice
.include src/dac_switch.spice
.include src/dac_latch.spice
.include src/dac_clkbuf.spice
.include src/dac_load.spice
.include build/logic/dac_logic.spice
.include src/dac_top.spice
.include benches/dut.inc
.include benches/stim/whole.inc

.control
save v(outp) v(outn) v(avdd) v(dvdd) i(vavdd) i(vdvdd) v(xdut.vbn) v(xdut.vcas)
tran 20p 725.5n
set wr_singlescale
set wr_vecnames
wrdata whole.dat v(outp) v(outn) v(avdd) v(dvdd) i(vavdd) i(vdvdd) v(xdut.vbn) v(xdut.vcas)
.endc
.end
