miygradientdac unit element mismatch
.include src/dac_bias.spice
.include build/array/dac_array.spice
.include src/dac_switch.spice
.include src/dac_load.spice

* BIAS AND ARRAY
XBIAS IREF VBN VCAS VBT AVDD 0 dac_bias
XARRAY S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 S32 S33 S34 S35 S36 S37 S38 S39 S40 S41 S42 S43 S44 S45 S46 S47 S48 S49 S50 S51 S52 S53 S54 S55 S56 S57 S58 S59 S60 S61 S62 S63 B3 B2 B1 B0 BD VBN VCAS 0 dac_array
VAVDD AVDD 0 {vdd}
IREF AVDD IREF 78.2u
RREF AVDD IREF 1G
CTAIL VBT 0 1p

* SWITCHES AT MID-SCALE
* Gates sit at the latch driver's rails, S1 to S32 and B0 on OUTP, the rest on OUTN
.param von={vdd} voff=0
XSW1 S1 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW2 S2 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW3 S3 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW4 S4 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW5 S5 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW6 S6 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW7 S7 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW8 S8 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW9 S9 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW10 S10 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW11 S11 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW12 S12 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW13 S13 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW14 S14 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW15 S15 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW16 S16 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW17 S17 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW18 S18 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW19 S19 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW20 S20 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW21 S21 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW22 S22 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW23 S23 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW24 S24 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW25 S25 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW26 S26 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW27 S27 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW28 S28 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW29 S29 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW30 S30 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW31 S31 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW32 S32 OUTP OUTN gvon gvoff 0 dac_switch weight=16
XSW33 S33 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW34 S34 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW35 S35 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW36 S36 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW37 S37 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW38 S38 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW39 S39 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW40 S40 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW41 S41 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW42 S42 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW43 S43 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW44 S44 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW45 S45 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW46 S46 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW47 S47 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW48 S48 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW49 S49 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW50 S50 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW51 S51 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW52 S52 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW53 S53 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW54 S54 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW55 S55 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW56 S56 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW57 S57 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW58 S58 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW59 S59 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW60 S60 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW61 S61 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW62 S62 OUTP OUTN gvoff gvon 0 dac_switch weight=16
XSW63 S63 OUTP OUTN gvoff gvon 0 dac_switch weight=16
* B0 is read through its own ammeter, the unit figure being one element
VMB0 B0 b0_switch 0
XSWB0 b0_switch OUTP OUTN gvon gvoff 0 dac_switch weight=1
XSWB1 B1 OUTP OUTN gvoff gvon 0 dac_switch weight=2
XSWB2 B2 OUTP OUTN gvoff gvon 0 dac_switch weight=4
XSWB3 B3 OUTP OUTN gvoff gvon 0 dac_switch weight=8
XSWD BD AVDD AVDD AVDD AVDD 0 dac_switch weight=1
VGON gvon 0 {von}
VGOFF gvoff 0 {voff}
XLOAD OUTP OUTN AVDD 0 dac_load

.control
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
