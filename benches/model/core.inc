* Core of the model bench, written by scripts/gen_top.py

* BIAS AND ARRAY
XBIAS IREF VBN VCAS VBT AVDD 0 dac_bias
XARRAY S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 S32 S33 S34 S35 S36 S37 S38 S39 S40 S41 S42 S43 S44 S45 S46 S47 S48 S49 S50 S51 S52 S53 S54 S55 S56 S57 S58 S59 S60 S61 S62 S63 B3 B2 B1 B0 BD VBN VCAS 0 dac_array
VAVDD AVDD 0 {vdd}
.param iref=78.2u
IREF AVDD IREF {iref}
RREF AVDD IREF 1G
CREF AVDD IREF 1p

* SWITCHES
XSW1 S1 outp_sw outn_sw GP1 GN1 0 dac_switch w=16
XSW2 S2 outp_sw outn_sw GP2 GN2 0 dac_switch w=16
XSW3 S3 outp_sw outn_sw GP3 GN3 0 dac_switch w=16
XSW4 S4 outp_sw outn_sw GP4 GN4 0 dac_switch w=16
XSW5 S5 outp_sw outn_sw GP5 GN5 0 dac_switch w=16
XSW6 S6 outp_sw outn_sw GP6 GN6 0 dac_switch w=16
XSW7 S7 outp_sw outn_sw GP7 GN7 0 dac_switch w=16
XSW8 S8 outp_sw outn_sw GP8 GN8 0 dac_switch w=16
XSW9 S9 outp_sw outn_sw GP9 GN9 0 dac_switch w=16
XSW10 S10 outp_sw outn_sw GP10 GN10 0 dac_switch w=16
XSW11 S11 outp_sw outn_sw GP11 GN11 0 dac_switch w=16
XSW12 S12 outp_sw outn_sw GP12 GN12 0 dac_switch w=16
XSW13 S13 outp_sw outn_sw GP13 GN13 0 dac_switch w=16
XSW14 S14 outp_sw outn_sw GP14 GN14 0 dac_switch w=16
XSW15 S15 outp_sw outn_sw GP15 GN15 0 dac_switch w=16
XSW16 S16 outp_sw outn_sw GP16 GN16 0 dac_switch w=16
XSW17 S17 outp_sw outn_sw GP17 GN17 0 dac_switch w=16
XSW18 S18 outp_sw outn_sw GP18 GN18 0 dac_switch w=16
XSW19 S19 outp_sw outn_sw GP19 GN19 0 dac_switch w=16
XSW20 S20 outp_sw outn_sw GP20 GN20 0 dac_switch w=16
XSW21 S21 outp_sw outn_sw GP21 GN21 0 dac_switch w=16
XSW22 S22 outp_sw outn_sw GP22 GN22 0 dac_switch w=16
XSW23 S23 outp_sw outn_sw GP23 GN23 0 dac_switch w=16
XSW24 S24 outp_sw outn_sw GP24 GN24 0 dac_switch w=16
XSW25 S25 outp_sw outn_sw GP25 GN25 0 dac_switch w=16
XSW26 S26 outp_sw outn_sw GP26 GN26 0 dac_switch w=16
XSW27 S27 outp_sw outn_sw GP27 GN27 0 dac_switch w=16
XSW28 S28 outp_sw outn_sw GP28 GN28 0 dac_switch w=16
XSW29 S29 outp_sw outn_sw GP29 GN29 0 dac_switch w=16
XSW30 S30 outp_sw outn_sw GP30 GN30 0 dac_switch w=16
XSW31 S31 outp_sw outn_sw GP31 GN31 0 dac_switch w=16
XSW32 S32 outp_sw outn_sw GP32 GN32 0 dac_switch w=16
XSW33 S33 outp_sw outn_sw GP33 GN33 0 dac_switch w=16
XSW34 S34 outp_sw outn_sw GP34 GN34 0 dac_switch w=16
XSW35 S35 outp_sw outn_sw GP35 GN35 0 dac_switch w=16
XSW36 S36 outp_sw outn_sw GP36 GN36 0 dac_switch w=16
XSW37 S37 outp_sw outn_sw GP37 GN37 0 dac_switch w=16
XSW38 S38 outp_sw outn_sw GP38 GN38 0 dac_switch w=16
XSW39 S39 outp_sw outn_sw GP39 GN39 0 dac_switch w=16
XSW40 S40 outp_sw outn_sw GP40 GN40 0 dac_switch w=16
XSW41 S41 outp_sw outn_sw GP41 GN41 0 dac_switch w=16
XSW42 S42 outp_sw outn_sw GP42 GN42 0 dac_switch w=16
XSW43 S43 outp_sw outn_sw GP43 GN43 0 dac_switch w=16
XSW44 S44 outp_sw outn_sw GP44 GN44 0 dac_switch w=16
XSW45 S45 outp_sw outn_sw GP45 GN45 0 dac_switch w=16
XSW46 S46 outp_sw outn_sw GP46 GN46 0 dac_switch w=16
XSW47 S47 outp_sw outn_sw GP47 GN47 0 dac_switch w=16
XSW48 S48 outp_sw outn_sw GP48 GN48 0 dac_switch w=16
XSW49 S49 outp_sw outn_sw GP49 GN49 0 dac_switch w=16
XSW50 S50 outp_sw outn_sw GP50 GN50 0 dac_switch w=16
XSW51 S51 outp_sw outn_sw GP51 GN51 0 dac_switch w=16
XSW52 S52 outp_sw outn_sw GP52 GN52 0 dac_switch w=16
XSW53 S53 outp_sw outn_sw GP53 GN53 0 dac_switch w=16
XSW54 S54 outp_sw outn_sw GP54 GN54 0 dac_switch w=16
XSW55 S55 outp_sw outn_sw GP55 GN55 0 dac_switch w=16
XSW56 S56 outp_sw outn_sw GP56 GN56 0 dac_switch w=16
XSW57 S57 outp_sw outn_sw GP57 GN57 0 dac_switch w=16
XSW58 S58 outp_sw outn_sw GP58 GN58 0 dac_switch w=16
XSW59 S59 outp_sw outn_sw GP59 GN59 0 dac_switch w=16
XSW60 S60 outp_sw outn_sw GP60 GN60 0 dac_switch w=16
XSW61 S61 outp_sw outn_sw GP61 GN61 0 dac_switch w=16
XSW62 S62 outp_sw outn_sw GP62 GN62 0 dac_switch w=16
XSW63 S63 outp_sw outn_sw GP63 GN63 0 dac_switch w=16
XSWB0 B0 outp_sw outn_sw GPB0 GNB0 0 dac_switch w=1.42
XSWB1 B1 outp_sw outn_sw GPB1 GNB1 0 dac_switch w=2.6
XSWB2 B2 outp_sw outn_sw GPB2 GNB2 0 dac_switch w=4.6
XSWB3 B3 outp_sw outn_sw GPB3 GNB3 0 dac_switch w=8.4
XSWD BD AVDD AVDD AVDD AVDD 0 dac_switch w=1.42

* AMMETERS AND LOAD
* The loads have their own supply, whose AC source gives the output admittance of the array
VMP OUTP outp_sw 0
VMN OUTN outn_sw 0
VLOAD LOADVDD 0 {vdd} ac 1
XLOAD OUTP OUTN LOADVDD 0 dac_load

* WIRE ESTIMATES OF DAC_TOP
CWP OUTP 0 200f
CWN OUTN 0 200f
CWGP1 GP1 0 10f
CWGN1 GN1 0 10f
CWGP2 GP2 0 10f
CWGN2 GN2 0 10f
CWGP3 GP3 0 10f
CWGN3 GN3 0 10f
CWGP4 GP4 0 10f
CWGN4 GN4 0 10f
CWGP5 GP5 0 10f
CWGN5 GN5 0 10f
CWGP6 GP6 0 10f
CWGN6 GN6 0 10f
CWGP7 GP7 0 10f
CWGN7 GN7 0 10f
CWGP8 GP8 0 10f
CWGN8 GN8 0 10f
CWGP9 GP9 0 10f
CWGN9 GN9 0 10f
CWGP10 GP10 0 10f
CWGN10 GN10 0 10f
CWGP11 GP11 0 10f
CWGN11 GN11 0 10f
CWGP12 GP12 0 10f
CWGN12 GN12 0 10f
CWGP13 GP13 0 10f
CWGN13 GN13 0 10f
CWGP14 GP14 0 10f
CWGN14 GN14 0 10f
CWGP15 GP15 0 10f
CWGN15 GN15 0 10f
CWGP16 GP16 0 10f
CWGN16 GN16 0 10f
CWGP17 GP17 0 10f
CWGN17 GN17 0 10f
CWGP18 GP18 0 10f
CWGN18 GN18 0 10f
CWGP19 GP19 0 10f
CWGN19 GN19 0 10f
CWGP20 GP20 0 10f
CWGN20 GN20 0 10f
CWGP21 GP21 0 10f
CWGN21 GN21 0 10f
CWGP22 GP22 0 10f
CWGN22 GN22 0 10f
CWGP23 GP23 0 10f
CWGN23 GN23 0 10f
CWGP24 GP24 0 10f
CWGN24 GN24 0 10f
CWGP25 GP25 0 10f
CWGN25 GN25 0 10f
CWGP26 GP26 0 10f
CWGN26 GN26 0 10f
CWGP27 GP27 0 10f
CWGN27 GN27 0 10f
CWGP28 GP28 0 10f
CWGN28 GN28 0 10f
CWGP29 GP29 0 10f
CWGN29 GN29 0 10f
CWGP30 GP30 0 10f
CWGN30 GN30 0 10f
CWGP31 GP31 0 10f
CWGN31 GN31 0 10f
CWGP32 GP32 0 10f
CWGN32 GN32 0 10f
CWGP33 GP33 0 10f
CWGN33 GN33 0 10f
CWGP34 GP34 0 10f
CWGN34 GN34 0 10f
CWGP35 GP35 0 10f
CWGN35 GN35 0 10f
CWGP36 GP36 0 10f
CWGN36 GN36 0 10f
CWGP37 GP37 0 10f
CWGN37 GN37 0 10f
CWGP38 GP38 0 10f
CWGN38 GN38 0 10f
CWGP39 GP39 0 10f
CWGN39 GN39 0 10f
CWGP40 GP40 0 10f
CWGN40 GN40 0 10f
CWGP41 GP41 0 10f
CWGN41 GN41 0 10f
CWGP42 GP42 0 10f
CWGN42 GN42 0 10f
CWGP43 GP43 0 10f
CWGN43 GN43 0 10f
CWGP44 GP44 0 10f
CWGN44 GN44 0 10f
CWGP45 GP45 0 10f
CWGN45 GN45 0 10f
CWGP46 GP46 0 10f
CWGN46 GN46 0 10f
CWGP47 GP47 0 10f
CWGN47 GN47 0 10f
CWGP48 GP48 0 10f
CWGN48 GN48 0 10f
CWGP49 GP49 0 10f
CWGN49 GN49 0 10f
CWGP50 GP50 0 10f
CWGN50 GN50 0 10f
CWGP51 GP51 0 10f
CWGN51 GN51 0 10f
CWGP52 GP52 0 10f
CWGN52 GN52 0 10f
CWGP53 GP53 0 10f
CWGN53 GN53 0 10f
CWGP54 GP54 0 10f
CWGN54 GN54 0 10f
CWGP55 GP55 0 10f
CWGN55 GN55 0 10f
CWGP56 GP56 0 10f
CWGN56 GN56 0 10f
CWGP57 GP57 0 10f
CWGN57 GN57 0 10f
CWGP58 GP58 0 10f
CWGN58 GN58 0 10f
CWGP59 GP59 0 10f
CWGN59 GN59 0 10f
CWGP60 GP60 0 10f
CWGN60 GN60 0 10f
CWGP61 GP61 0 10f
CWGN61 GN61 0 10f
CWGP62 GP62 0 10f
CWGN62 GN62 0 10f
CWGP63 GP63 0 10f
CWGN63 GN63 0 10f
CWGPB0 GPB0 0 10f
CWGNB0 GNB0 0 10f
CWGPB1 GPB1 0 10f
CWGNB1 GNB1 0 10f
CWGPB2 GPB2 0 10f
CWGNB2 GNB2 0 10f
CWGPB3 GPB3 0 10f
CWGNB3 GNB3 0 10f
