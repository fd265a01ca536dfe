* Gate drives of the model bench's unit step, written by scripts/gen_top.py

* Mid-scale driver levels. Source 32 has its own latch in the deck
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
