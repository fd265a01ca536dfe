miygradientdac bias margins at both full-scale codes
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
* Elements of S1, S32, S33, S63 and of each binary bit, and four weight-16 switches. Without mismatch the
* elements of one bus share one operating point, so these cover every kind in the array
set elements = ( r02_c26 r02_c01 r01_c26 r01_c17 r01_c01 r10_c20 r11_c31 r18_c16 )
set switches = ( 1 32 33 63 )

* CODE 0
op
let vcas_v = v(vcas)
print vcas_v
let vbn_v = v(vbn)
print vbn_v

let source_margin_0_v = 10
let cascode_margin_0_v = 10
foreach e $elements
  let m = @m.xarray.xms_{$e}.msky130_fd_pr__nfet_01v8[vds] - @m.xarray.xms_{$e}.msky130_fd_pr__nfet_01v8[vdsat]
  if m < source_margin_0_v
    let source_margin_0_v = m
  end
  let m = @m.xarray.xmc_{$e}.msky130_fd_pr__nfet_01v8[vds] - @m.xarray.xmc_{$e}.msky130_fd_pr__nfet_01v8[vdsat]
  if m < cascode_margin_0_v
    let cascode_margin_0_v = m
  end
end
let switch_margin_0_v = 10
foreach n $switches
  let m = @m.xsw{$n}.xmn.msky130_fd_pr__nfet_01v8[vds] - @m.xsw{$n}.xmn.msky130_fd_pr__nfet_01v8[vdsat]
  if m < switch_margin_0_v
    let switch_margin_0_v = m
  end
end
print source_margin_0_v
print cascode_margin_0_v
print switch_margin_0_v

* CODE 1023
alterparam outp_on=1
reset
op
let source_margin_1023_v = 10
let cascode_margin_1023_v = 10
foreach e $elements
  let m = @m.xarray.xms_{$e}.msky130_fd_pr__nfet_01v8[vds] - @m.xarray.xms_{$e}.msky130_fd_pr__nfet_01v8[vdsat]
  if m < source_margin_1023_v
    let source_margin_1023_v = m
  end
  let m = @m.xarray.xmc_{$e}.msky130_fd_pr__nfet_01v8[vds] - @m.xarray.xmc_{$e}.msky130_fd_pr__nfet_01v8[vdsat]
  if m < cascode_margin_1023_v
    let cascode_margin_1023_v = m
  end
end
let switch_margin_1023_v = 10
foreach n $switches
  let m = @m.xsw{$n}.xmp.msky130_fd_pr__nfet_01v8[vds] - @m.xsw{$n}.xmp.msky130_fd_pr__nfet_01v8[vdsat]
  if m < switch_margin_1023_v
    let switch_margin_1023_v = m
  end
end
print source_margin_1023_v
print cascode_margin_1023_v
print switch_margin_1023_v
.endc
.end
