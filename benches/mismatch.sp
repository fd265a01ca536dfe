miygradientdac unit element mismatch
.include src/dac_bias.spice
.include build/array/dac_array.spice
.include src/dac_switch.spice
.include src/dac_load.spice
.include benches/core.inc

* GATES AT MID-SCALE
* Driver rails: S1 to S32 and B0 on OUTP, the rest on OUTN. The unit figure is B0, a single element
VGAP gap 0 {vdd}
VGAN gan 0 0
VGBP gbp 0 0
VGBN gbn 0 {vdd}

.control
set num_threads=1
op
let unit_ua = i(vmb0) * 1e6
print unit_ua
let vcas_v = v(vcas)
print vcas_v
let vbn_v = v(vbn)
print vbn_v
let common_min_v = v(s32)
print common_min_v
.endc
.end
