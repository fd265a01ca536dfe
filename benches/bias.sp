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

* ELEMENT REPLICAS
* The extracted array renumbers its devices, so each checked bus gets a replica element, sized as in dac_array,
* whose drain a unity-gain source holds at the bus voltage. Without mismatch every element of a bus has this
* operating point, and the replica draws nothing from the bus
XRS1 rs1 VBN 0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRC1 rd1 VCAS rs1 0 sky130_fd_pr__nfet_01v8 w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
E1 rd1 0 S1 0 1
XRS32 rs32 VBN 0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRC32 rd32 VCAS rs32 0 sky130_fd_pr__nfet_01v8 w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
E32 rd32 0 S32 0 1
XRS33 rs33 VBN 0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRC33 rd33 VCAS rs33 0 sky130_fd_pr__nfet_01v8 w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
E33 rd33 0 S33 0 1
XRS63 rs63 VBN 0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRC63 rd63 VCAS rs63 0 sky130_fd_pr__nfet_01v8 w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
E63 rd63 0 S63 0 1
XRSB3 rsb3 VBN 0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRCB3 rdb3 VCAS rsb3 0 sky130_fd_pr__nfet_01v8 w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
EB3 rdb3 0 B3 0 1
XRSB2 rsb2 VBN 0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRCB2 rdb2 VCAS rsb2 0 sky130_fd_pr__nfet_01v8 w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
EB2 rdb2 0 B2 0 1
XRSB1 rsb1 VBN 0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRCB1 rdb1 VCAS rsb1 0 sky130_fd_pr__nfet_01v8 w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
EB1 rdb1 0 B1 0 1
XRSB0 rsb0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRCB0 rdb0 VCAS rsb0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
EB0 rdb0 0 B0 0 1

.control
set num_threads=1
* Replicas on S1, S32, S33, S63 and each binary bit, and four weight-16 switches
set elements = ( 1 32 33 63 b3 b2 b1 b0 )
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
  let m = @m.xrs{$e}.msky130_fd_pr__nfet_01v8[vds] - @m.xrs{$e}.msky130_fd_pr__nfet_01v8[vdsat]
  if m < source_margin_0_v
    let source_margin_0_v = m
  end
  let m = @m.xrc{$e}.msky130_fd_pr__nfet_01v8[vds] - @m.xrc{$e}.msky130_fd_pr__nfet_01v8[vdsat]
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

* BIAS BLOCK
* The mirror, VCAS and VBT diodes are saturated by construction, the copy's cascodes have their gates on AVDD
* and run in triode, and the start-up bypass sits below threshold
let bias_margin_v = 10
foreach d mr1 mr2 mr3 mr4 mr5 mr6 mr7 mr8 cr1 cr2 cr3 cr4 cr5 cr6 cr7 cr8 mk1 mk2
  let m = @m.xbias.x{$d}.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.x{$d}.msky130_fd_pr__nfet_01v8[vdsat]
  if m < bias_margin_v
    let bias_margin_v = m
  end
end
* The kit's pfet reports vds and vdsat as magnitudes
foreach d pc pt
  let m = @m.xbias.x{$d}.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.x{$d}.msky130_fd_pr__pfet_01v8[vdsat]
  if m < bias_margin_v
    let bias_margin_v = m
  end
end
print bias_margin_v
let vcas_diode_ratio = @m.xbias.xvc.msky130_fd_pr__nfet_01v8[id] / (2 * @iref[dc] / 8)
print vcas_diode_ratio
let iref_ua = @iref[dc] * 1e6
print iref_ua

* START-UP BYPASS
let bypass_na = 0
let bypass_overdrive_v = -10
foreach d su1 su2 su3 su4 su5 su6 su7 su8
  let bypass_na = bypass_na + @m.xbias.x{$d}.msky130_fd_pr__nfet_01v8[id] * 1e9
  let m = @m.xbias.x{$d}.msky130_fd_pr__nfet_01v8[vgs] - @m.xbias.x{$d}.msky130_fd_pr__nfet_01v8[vth]
  if m > bypass_overdrive_v
    let bypass_overdrive_v = m
  end
end
print bypass_na
print bypass_overdrive_v

* CODE 1023
alterparam outp_on=1
reset
op
let source_margin_1023_v = 10
let cascode_margin_1023_v = 10
foreach e $elements
  let m = @m.xrs{$e}.msky130_fd_pr__nfet_01v8[vds] - @m.xrs{$e}.msky130_fd_pr__nfet_01v8[vdsat]
  if m < source_margin_1023_v
    let source_margin_1023_v = m
  end
  let m = @m.xrc{$e}.msky130_fd_pr__nfet_01v8[vds] - @m.xrc{$e}.msky130_fd_pr__nfet_01v8[vdsat]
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
