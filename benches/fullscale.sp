miygradientdac full-scale output current
.include src/dac_bias.spice
.include build/array/dac_array.spice
.include src/dac_switch.spice
.include src/dac_load.spice
.include benches/core.inc

* GATES
* Driver rails on every switch; outp_on = 1 is code 1023, 0 is code 0
.param outp_on=0
VGAP gap 0 {vdd*outp_on}
VGAN gan 0 {vdd*(1-outp_on)}
VGBP gbp 0 {vdd*outp_on}
VGBN gbn 0 {vdd*(1-outp_on)}

.control
set num_threads=1
* CODE 0
op
let outn_ma = i(vmn) * 1e3
print outn_ma
let outp_at_zero_na = i(vmp) * 1e9
print outp_at_zero_na
* Ratios to 1023 x IREF / 8 follow full scale across the crossings that move IREF
let outn_ratio = i(vmn) / (1023 * @iref[dc] / 8)
print outn_ratio

* CODE 1023
alterparam outp_on=1
reset
op
let outp_ma = i(vmp) * 1e3
print outp_ma
let outn_at_full_na = i(vmn) * 1e9
print outn_at_full_na
let outp_ratio = i(vmp) / (1023 * @iref[dc] / 8)
print outp_ratio
.endc
.end
