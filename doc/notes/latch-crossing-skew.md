# Latch crossing skew

Each dac_latch drives the gates of one switch pair (GP and GN, the SWP and SWN of the architecture). Both switches are NMOS, so the pair must cross above mid-swing. Otherwise both switches are briefly off and the common node dips, pulling the cascodes toward triode. The last driver stage has a 5:1 PMOS to NMOS width, so a gate rises in about 110 ps and falls in about 185 ps (10 to 90 %, tt). The project rows crossing_rise and crossing_fall hold the crossing level at 0.55 of the gate swing or more on both data edges, at every corner.

## Crossing bench

benches/crossing.sp runs one latch driving a weight-16 switch with its 16 unit elements and cascodes, dac_bias fed from IREF, and dac_load on both outputs, with the wire estimates of dac_top. dac_clkbuf makes CK. The other 66 latch clock pins and the CK route are a 557 fF capacitor. D comes from a kit clkinv_1. RST_N holds the latch through the operating point and is released after the first sampling edge. D then falls for the edge at 15 ns and rises for the one at 25 ns. benches/post/crossing.py prints, for each edge, the level at which GP and GN cross as a fraction of AVDD and the delay from the clock input's crossing to the gate crossing. It also prints the lowest common-node voltage. A run takes about 4 CPU seconds and 0.15 GB at each corner.

## Cause

The whole-circuit settle bench at tt showed the pair crossing at 0.82 of the swing when GP fell, but only 0.57 to 0.60 when GP rose, on switches 32, B3 and B0 alike. The crossing bench reproduced this and missed the row at ss_cold.

In the first cut, the slave stored sa and made sb from it with an inverter. GP was driven from sb through two NAND gates and two inverters, and GN from sa through the same chain. The GP side therefore carried one inverter more. In a diagnostic run of the crossing bench at tt with the internal nodes saved, GN's side reached its last driver stage 37 ps ahead of GP's side when GP rose and 55 ps ahead when GP fell. When GP rose, GN started falling too early, which pulled the crossing down. When GP fell, GN rose early and the crossing went up.

## Fix

We rebuilt the slave and the set and clear gates so that both sides have the same structure.

- The master has a second inverter (mc), sized as the first, so it holds the data in both polarities.
- The slave takes mb into sa and mc into sb through two transmission gates on the same clock edge. Each node has its own weak keeper and feedback gate, cut off while CK is high, so neither side waits for an inverter.
- Each side's two NAND gates became one OAI21 gate fed from the opposite slave node, with local inverters for RN and SN. From the slave to each switch gate there are now three stages on either side.

The slave node that falls is passed by an NMOS and leads the node that rises by about 45 ps at tt. Because the OAI gate inverts, that lead starts the rising switch gate first on both data edges, so the pair crosses high on both and by nearly the same amount. The driver, the switch and its gate pad are unchanged. The outputs still follow RST_N at once whatever the storage holds. In a diagnostic run of both latch wirings at tt with 60 fF on each gate, the two gates answered RST_N in 0.37 ns and 0.54 ns, against 0.36 ns and 0.56 ns before. The latch grew from 42 to 48 transistors and its clock pin from 3.1 fF to 3.9 fF.

Two other fixes were tried first in the crossing bench.

- A transmission gate in the GN path to stand in for the extra inverter balanced the edges at tt (0.65 and 0.68 with L 0.2 um). A pass gate's delay does not track an inverter's, though, and over the four sizes tried the level when GP fell dropped by 0.12 to 0.22 from tt to ss_cold, down to 0.40.
- The two-sided slave with the NAND gates fed from the slave node of the same polarity was balanced within 0.04 but crossed low (0.54 and 0.57 at tt, 0.42 and 0.46 at ss_cold). In that arrangement the early, falling slave node started the falling switch gate.

## Results

Crossing bench, schematic, `signoff sim signoff/dac.toml crossing --corner CORNER`. The first-cut figures come from the same command in a copy of the project that differs only in src/dac_latch.spice. Delays run from the clock input's crossing to the gate crossing.

| corner | first cut, GP rises | first cut, GP falls | now, GP rises | now, GP falls | delay before (ns) | delay now (ns) | common node min now (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.578 | 0.839 | 0.806 | 0.776 | 0.66, 0.71 | 0.64, 0.64 | 0.875 |
| ss_cold | 0.538 | 0.841 | 0.819 | 0.786 | 1.00, 1.09 | 0.98, 0.98 | 0.631 |
| ss_hot | 0.634 | 0.884 | 0.848 | 0.813 | 0.96, 1.02 | 0.92, 0.93 | 0.683 |
| ff_hot | 0.585 | 0.821 | 0.775 | 0.748 | 0.51, 0.53 | 0.49, 0.49 | 1.118 |

Settle bench, whole circuit, schematic, `signoff sim signoff/dac.toml settle --corner tt`. The first-cut figures are from the last sign-off run before the change, at the same corner.

| figure | first cut | now |
|---|---|---|
| settle_ns | 1.305 | 0.856 |
| gate_cross_spread_ps | 56.0 | 12.4 |
| common_node_min_v | 0.839 | 0.860 |
| vbn_kick_uv | -7.48 | -7.48 |
| vcas_kick_mv | -0.310 | -0.310 |
| crossing level, GP rises (switches 32, B3, B0) | 0.57 to 0.60 | 0.77 to 0.80 |
| crossing level, GP falls | 0.82 to 0.83 | 0.76 to 0.78 |
| peak memory (GB) | 6.06 | 6.37 |

The first-cut peak memory is the one recorded in the note "CPU time of the whole-circuit transients". The 402 added transistors raise the peak of a whole-circuit run by about 0.3 GB.

## Planted fault

signoff/faults/latch_crossing.patch swaps the widths of the last driver stage (NMOS 2.1 um, PMOS 0.42 um), so the gates fall fast and rise slowly. Run as the two [[fault]] entries of signoff/dac.toml, it gives 0.11 to 0.14 when GP rises and 0.09 to 0.12 when GP falls over the four corners, and both rows fail at every corner.
