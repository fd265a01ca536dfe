# Crossings outside the locked corners

The locked corners pair slow transistors with high resistors and capacitors and fast transistors with low ones, and they hold both supplies at their nominal extremes. Before the corners count as closed, each block's shortest bench is run once at the crossings that the specification's ranges also allow:

| crossing | process | supply (V) | temperature (C) | resistors, capacitors | what it stresses |
|---|---|---|---|---|---|
| ss_cold_rlow | ss | 1.62 | -40 | low | slow, cold switching with the passives opposite |
| ss_hot_rlow | ss | 1.62 | 85 | low | the headroom corner with the passives opposite |
| ff_hot_1v62 | ff | 1.62 | 85 | low | fast and hot at low supply |
| ff_hot_1v62_rhigh | ff | 1.62 | 85 | high | fast and hot at low supply with the passives opposite, the switch's least margin |

We run the bias and fullscale benches (dac_bias, dac_array, dac_switch, dac_load), the crossing bench (dac_latch with its switch) and the settle bench (dac_clkbuf, dac_logic and the whole circuit) with `make crossings`, which calls `signoff sim benches/crossings.toml` on the same rows and decks as CI. The array is the extracted layout. These runs are not part of CI.

## Results

The table was written by scripts/crossings_table.py from the `make crossings` run on this tree. The status column is signoff's, which calls the rows "met on the schematic" because only the array is drawn.

| row | limit | ss_cold_rlow | ss_hot_rlow | ff_hot_1v62 | ff_hot_1v62_rhigh | unit | status |
|---|---|---|---|---|---|---|---|
| settling | at most 8 | 1.266 | 1.134 | 0.686 | 0.7028 | ns | met on the schematic |
| fullscale_outp | at least 9.8, at most 10.2 | 9.998 | 9.998 | 9.999 | 9.999 | mA | met on the schematic |
| fullscale_outn | at least 9.8, at most 10.2 | 9.998 | 9.998 | 9.999 | 9.999 | mA | met on the schematic |
| source_saturation_0 | at least 0.05 | 0.1133 | 0.148 | 0.1211 | 0.1209 | V | met on the schematic |
| source_saturation_1023 | at least 0.05 | 0.1133 | 0.148 | 0.1211 | 0.1209 | V | met on the schematic |
| cascode_saturation_0 | at least 0.05 | 0.2469 | 0.1244 | 0.2287 | 0.2117 | V | met on the schematic |
| cascode_saturation_1023 | at least 0.05 | 0.2469 | 0.1244 | 0.2287 | 0.2117 | V | met on the schematic |
| switch_saturation_0 | at least 0 | 0.4664 | 0.3315 | 0.2816 | 0.1446 | V | met on the schematic |
| switch_saturation_1023 | at least 0 | 0.4664 | 0.3315 | 0.2816 | 0.1446 | V | met on the schematic |
| crossing_rise | at least 0.55 | 0.8195 | 0.848 | 0.7942 | 0.7942 | ratio | met on the schematic |
| crossing_fall | at least 0.55 | 0.787 | 0.813 | 0.7632 | 0.7632 | ratio | met on the schematic |

Printed for information by the same runs:

| figure | ss_cold_rlow | ss_hot_rlow | ff_hot_1v62 | ff_hot_1v62_rhigh |
|---|---|---|---|---|
| VBN kick at the first judged sample (uV, bound 20) | -4.6 | -5.4 | -10.5 | -15.3 |
| VCAS kick at the first judged sample (mV, bound 2) | -0.04 | -0.05 | -0.10 | -0.14 |
| lowest common node during the 511 to 512 step (V) | 0.633 | 0.682 | 0.765 | 0.760 |
| spread of switch-gate crossing times (ps) | 16.6 | 13.2 | 10.8 | 10.8 |
| VCAS (V) | 1.126 | 1.217 | 1.142 | 1.142 |

## Findings

- The first run after the array was drawn could not read the element margins, because the extracted array renumbers its devices. The bias bench now reads replicas held at the bus voltages (note "Bias bench on the extracted array").
- With 240 pF on VCAS, the settle bench refused ff_hot_1v62_rhigh with a VBN kick of -23.8 uV against its 20 uV bound. The common nodes move 33 mV there, the most of any case. We raised the VCAS decoupling to 480 pF and the VBN decoupling to 100 pF (note "VBN kick after a code step"), and the table above comes from that circuit.
- Every row holds at all four crossings. The least margins are the switch's 145 mV above Vdsat and the VBN kick at ff_hot_1v62_rhigh.
