miygradientdac full-scale tone, 7 cycles in 64 samples at 100 MS/s
.include src/dac_bias.spice
.include build/array/dac_array.spice
.include src/dac_switch.spice
.include src/dac_latch.spice
.include src/dac_clkbuf.spice
.include src/dac_load.spice
.include build/logic/dac_logic.spice
.include src/dac_top.spice
.include benches/dut.inc
.include benches/stim/tone.inc

* SOLVER
.option klu reltol=1e-3

.control
set num_threads=1
save v(outp) v(outn) v(clkp) v(clkn) v(dvdd) v(rst_n)
tran 1n 765.5n
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(outp) v(outn) v(clkp) v(clkn) v(dvdd) v(rst_n)
rusage all
.endc
.end
