* Gate drives of the model bench's staircase at code 0, written by scripts/gen_top.py

* The deck steers source k to OUTP for code 16k. The binary bits stay on OUTN
VGP1 GP1 0 0
VGN1 GN1 0 {vdd}
VGP2 GP2 0 0
VGN2 GN2 0 {vdd}
VGP3 GP3 0 0
VGN3 GN3 0 {vdd}
VGP4 GP4 0 0
VGN4 GN4 0 {vdd}
VGP5 GP5 0 0
VGN5 GN5 0 {vdd}
VGP6 GP6 0 0
VGN6 GN6 0 {vdd}
VGP7 GP7 0 0
VGN7 GN7 0 {vdd}
VGP8 GP8 0 0
VGN8 GN8 0 {vdd}
VGP9 GP9 0 0
VGN9 GN9 0 {vdd}
VGP10 GP10 0 0
VGN10 GN10 0 {vdd}
VGP11 GP11 0 0
VGN11 GN11 0 {vdd}
VGP12 GP12 0 0
VGN12 GN12 0 {vdd}
VGP13 GP13 0 0
VGN13 GN13 0 {vdd}
VGP14 GP14 0 0
VGN14 GN14 0 {vdd}
VGP15 GP15 0 0
VGN15 GN15 0 {vdd}
VGP16 GP16 0 0
VGN16 GN16 0 {vdd}
VGP17 GP17 0 0
VGN17 GN17 0 {vdd}
VGP18 GP18 0 0
VGN18 GN18 0 {vdd}
VGP19 GP19 0 0
VGN19 GN19 0 {vdd}
VGP20 GP20 0 0
VGN20 GN20 0 {vdd}
VGP21 GP21 0 0
VGN21 GN21 0 {vdd}
VGP22 GP22 0 0
VGN22 GN22 0 {vdd}
VGP23 GP23 0 0
VGN23 GN23 0 {vdd}
VGP24 GP24 0 0
VGN24 GN24 0 {vdd}
VGP25 GP25 0 0
VGN25 GN25 0 {vdd}
VGP26 GP26 0 0
VGN26 GN26 0 {vdd}
VGP27 GP27 0 0
VGN27 GN27 0 {vdd}
VGP28 GP28 0 0
VGN28 GN28 0 {vdd}
VGP29 GP29 0 0
VGN29 GN29 0 {vdd}
VGP30 GP30 0 0
VGN30 GN30 0 {vdd}
VGP31 GP31 0 0
VGN31 GN31 0 {vdd}
VGP32 GP32 0 0
VGN32 GN32 0 {vdd}
VGP33 GP33 0 0
VGN33 GN33 0 {vdd}
VGP34 GP34 0 0
VGN34 GN34 0 {vdd}
VGP35 GP35 0 0
VGN35 GN35 0 {vdd}
VGP36 GP36 0 0
VGN36 GN36 0 {vdd}
VGP37 GP37 0 0
VGN37 GN37 0 {vdd}
VGP38 GP38 0 0
VGN38 GN38 0 {vdd}
VGP39 GP39 0 0
VGN39 GN39 0 {vdd}
VGP40 GP40 0 0
VGN40 GN40 0 {vdd}
VGP41 GP41 0 0
VGN41 GN41 0 {vdd}
VGP42 GP42 0 0
VGN42 GN42 0 {vdd}
VGP43 GP43 0 0
VGN43 GN43 0 {vdd}
VGP44 GP44 0 0
VGN44 GN44 0 {vdd}
VGP45 GP45 0 0
VGN45 GN45 0 {vdd}
VGP46 GP46 0 0
VGN46 GN46 0 {vdd}
VGP47 GP47 0 0
VGN47 GN47 0 {vdd}
VGP48 GP48 0 0
VGN48 GN48 0 {vdd}
VGP49 GP49 0 0
VGN49 GN49 0 {vdd}
VGP50 GP50 0 0
VGN50 GN50 0 {vdd}
VGP51 GP51 0 0
VGN51 GN51 0 {vdd}
VGP52 GP52 0 0
VGN52 GN52 0 {vdd}
VGP53 GP53 0 0
VGN53 GN53 0 {vdd}
VGP54 GP54 0 0
VGN54 GN54 0 {vdd}
VGP55 GP55 0 0
VGN55 GN55 0 {vdd}
VGP56 GP56 0 0
VGN56 GN56 0 {vdd}
VGP57 GP57 0 0
VGN57 GN57 0 {vdd}
VGP58 GP58 0 0
VGN58 GN58 0 {vdd}
VGP59 GP59 0 0
VGN59 GN59 0 {vdd}
VGP60 GP60 0 0
VGN60 GN60 0 {vdd}
VGP61 GP61 0 0
VGN61 GN61 0 {vdd}
VGP62 GP62 0 0
VGN62 GN62 0 {vdd}
VGP63 GP63 0 0
VGN63 GN63 0 {vdd}
VGPB0 GPB0 0 0
VGNB0 GNB0 0 {vdd}
VGPB1 GPB1 0 0
VGNB1 GNB1 0 {vdd}
VGPB2 GPB2 0 0
VGNB2 GNB2 0 {vdd}
VGPB3 GPB3 0 0
VGNB3 GNB3 0 {vdd}
