miygradientdac output current noise at codes 512 and 1023
.include src/dac_bias.spice
.include build/array/dac_array.spice
.include src/dac_switch.spice
.include src/dac_load.spice
.include benches/model/core.inc
.include benches/noise_gates.inc

* CURRENT SENSE
* OUTP and OUTN currents as voltages, 1 V per A, so .noise can take their difference as its output
HP sensep 0 VMP 1
HN sensen 0 VMN 1

* LOAD RESISTOR CHECK
* One kit resistor of dac_load alone, whose noise the post script holds to 4kTR
XRCHECK rcheck 0 sky130_fd_pr__res_generic_po w=20 l=20.6
ICHECK 0 rcheck dc 1m ac 1
BTEMP tcheck 0 V=temper

* Sparse 1.3, because ngspice refuses a .noise analysis under KLU
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CODE 512
op
let check_ohm = v(rcheck) / 1m
let check_temp_c = v(tcheck)
noise v(rcheck) icheck dec 1 1meg 10meg
setplot noise1
let expected = sqrt(4 * boltz * (op1.check_temp_c + 273.15) * op1.check_ohm) * unitvec(length(onoise_spectrum))
wrdata noise_check.dat onoise_spectrum expected
noise v(sensep, sensen) vload dec 1 1meg 10meg
setplot noise3
wrdata noise_512.dat onoise_spectrum

* CODE 1023
alterparam full=1
reset
noise v(sensep, sensen) vload dec 1 1meg 10meg
setplot noise5
wrdata noise_1023.dat onoise_spectrum
rusage all
.endc
.end
