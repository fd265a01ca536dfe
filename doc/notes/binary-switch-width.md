# B0's cascode near triode at ss_hot

The bias bench at ss_hot, code 1023, found the cascode of the single B0 element only 40 mV above Vdsat, below the 50 mV floor, while the unary cascodes had 117 mV.

## Cause

The switch pairs were sized at 0.5 um of width per LSB, so B0's pair was 0.5 um wide. Narrow nfet_01v8 devices need a larger VGS for the same current per width, so the binary common nodes sat low: B3 13 mV, B2 27 mV, B1 52 mV and B0 78 mV below a unary node at ss_hot. Each cascode's drain is its switch's common node, so the binary cascodes lost that much margin.

## Fix

The binary pair widths were set by a DC sweep of bias, array, switches and loads at tt and ss_hot: B3 4.6 um, B2 2.6 um, B1 1.5 um, B0 and BD 0.92 um. Every binary common node now lies within about 3 mV of a unary one at both corners (for B0 by interpolation between the swept widths of 0.8 um and 1.1 um). The gate pad keeps each switch gate at 8.5 um in total, so every latch driver still sees the same load. The least cascode margin at ss_hot is now 116 mV.
