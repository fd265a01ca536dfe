* Gate drives of the noise bench, written by scripts/gen_top.py

* Sources 1 to 32 stay on OUTP (code 512). The rest and the binary bits follow full, which is
* 1 for code 1023
.param full=0
VGP1 GP1 0 {vdd}
VGN1 GN1 0 0
VGP2 GP2 0 {vdd}
VGN2 GN2 0 0
VGP3 GP3 0 {vdd}
VGN3 GN3 0 0
VGP4 GP4 0 {vdd}
VGN4 GN4 0 0
VGP5 GP5 0 {vdd}
VGN5 GN5 0 0
VGP6 GP6 0 {vdd}
VGN6 GN6 0 0
VGP7 GP7 0 {vdd}
VGN7 GN7 0 0
VGP8 GP8 0 {vdd}
VGN8 GN8 0 0
VGP9 GP9 0 {vdd}
VGN9 GN9 0 0
VGP10 GP10 0 {vdd}
VGN10 GN10 0 0
VGP11 GP11 0 {vdd}
VGN11 GN11 0 0
VGP12 GP12 0 {vdd}
VGN12 GN12 0 0
VGP13 GP13 0 {vdd}
VGN13 GN13 0 0
VGP14 GP14 0 {vdd}
VGN14 GN14 0 0
VGP15 GP15 0 {vdd}
VGN15 GN15 0 0
VGP16 GP16 0 {vdd}
VGN16 GN16 0 0
VGP17 GP17 0 {vdd}
VGN17 GN17 0 0
VGP18 GP18 0 {vdd}
VGN18 GN18 0 0
VGP19 GP19 0 {vdd}
VGN19 GN19 0 0
VGP20 GP20 0 {vdd}
VGN20 GN20 0 0
VGP21 GP21 0 {vdd}
VGN21 GN21 0 0
VGP22 GP22 0 {vdd}
VGN22 GN22 0 0
VGP23 GP23 0 {vdd}
VGN23 GN23 0 0
VGP24 GP24 0 {vdd}
VGN24 GN24 0 0
VGP25 GP25 0 {vdd}
VGN25 GN25 0 0
VGP26 GP26 0 {vdd}
VGN26 GN26 0 0
VGP27 GP27 0 {vdd}
VGN27 GN27 0 0
VGP28 GP28 0 {vdd}
VGN28 GN28 0 0
VGP29 GP29 0 {vdd}
VGN29 GN29 0 0
VGP30 GP30 0 {vdd}
VGN30 GN30 0 0
VGP31 GP31 0 {vdd}
VGN31 GN31 0 0
VGP32 GP32 0 {vdd}
VGN32 GN32 0 0
VGP33 GP33 0 {vdd*full}
VGN33 GN33 0 {vdd*(1-full)}
VGP34 GP34 0 {vdd*full}
VGN34 GN34 0 {vdd*(1-full)}
VGP35 GP35 0 {vdd*full}
VGN35 GN35 0 {vdd*(1-full)}
VGP36 GP36 0 {vdd*full}
VGN36 GN36 0 {vdd*(1-full)}
VGP37 GP37 0 {vdd*full}
VGN37 GN37 0 {vdd*(1-full)}
VGP38 GP38 0 {vdd*full}
VGN38 GN38 0 {vdd*(1-full)}
VGP39 GP39 0 {vdd*full}
VGN39 GN39 0 {vdd*(1-full)}
VGP40 GP40 0 {vdd*full}
VGN40 GN40 0 {vdd*(1-full)}
VGP41 GP41 0 {vdd*full}
VGN41 GN41 0 {vdd*(1-full)}
VGP42 GP42 0 {vdd*full}
VGN42 GN42 0 {vdd*(1-full)}
VGP43 GP43 0 {vdd*full}
VGN43 GN43 0 {vdd*(1-full)}
VGP44 GP44 0 {vdd*full}
VGN44 GN44 0 {vdd*(1-full)}
VGP45 GP45 0 {vdd*full}
VGN45 GN45 0 {vdd*(1-full)}
VGP46 GP46 0 {vdd*full}
VGN46 GN46 0 {vdd*(1-full)}
VGP47 GP47 0 {vdd*full}
VGN47 GN47 0 {vdd*(1-full)}
VGP48 GP48 0 {vdd*full}
VGN48 GN48 0 {vdd*(1-full)}
VGP49 GP49 0 {vdd*full}
VGN49 GN49 0 {vdd*(1-full)}
VGP50 GP50 0 {vdd*full}
VGN50 GN50 0 {vdd*(1-full)}
VGP51 GP51 0 {vdd*full}
VGN51 GN51 0 {vdd*(1-full)}
VGP52 GP52 0 {vdd*full}
VGN52 GN52 0 {vdd*(1-full)}
VGP53 GP53 0 {vdd*full}
VGN53 GN53 0 {vdd*(1-full)}
VGP54 GP54 0 {vdd*full}
VGN54 GN54 0 {vdd*(1-full)}
VGP55 GP55 0 {vdd*full}
VGN55 GN55 0 {vdd*(1-full)}
VGP56 GP56 0 {vdd*full}
VGN56 GN56 0 {vdd*(1-full)}
VGP57 GP57 0 {vdd*full}
VGN57 GN57 0 {vdd*(1-full)}
VGP58 GP58 0 {vdd*full}
VGN58 GN58 0 {vdd*(1-full)}
VGP59 GP59 0 {vdd*full}
VGN59 GN59 0 {vdd*(1-full)}
VGP60 GP60 0 {vdd*full}
VGN60 GN60 0 {vdd*(1-full)}
VGP61 GP61 0 {vdd*full}
VGN61 GN61 0 {vdd*(1-full)}
VGP62 GP62 0 {vdd*full}
VGN62 GN62 0 {vdd*(1-full)}
VGP63 GP63 0 {vdd*full}
VGN63 GN63 0 {vdd*(1-full)}
VGPB0 GPB0 0 {vdd*full}
VGNB0 GNB0 0 {vdd*(1-full)}
VGPB1 GPB1 0 {vdd*full}
VGNB1 GNB1 0 {vdd*(1-full)}
VGPB2 GPB2 0 {vdd*full}
VGNB2 GNB2 0 {vdd*(1-full)}
VGPB3 GPB3 0 {vdd*full}
VGNB3 GNB3 0 {vdd*(1-full)}
