# Crossings outside the locked corners

The locked corners pair slow transistors with high resistors and capacitors and fast transistors with low ones, and they hold both supplies at their nominal extremes. Before the corners count as closed, each block's shortest bench is run once at the crossings that the specification's ranges also allow:

| crossing | process | supply (V) | temperature (C) | resistors, capacitors | what it stresses |
|---|---|---|---|---|---|
| ss_cold_rlow | ss | 1.62 | -40 | low | slow, cold switching with the passives opposite |
| ss_hot_rlow | ss | 1.62 | 85 | low | the headroom corner with the passives opposite |
| ff_hot_1v62 | ff | 1.62 | 85 | low | fast and hot at low supply |
| ff_hot_1v62_rhigh | ff | 1.62 | 85 | high | fast and hot at low supply with the passives opposite |
| sf_cold_1v62_rhigh, sf_cold_1v62_rlow | sf | 1.62 | -40 | high, low | slow PMOS mirror in the bias, the bias block's least margin |
| sf_hot_1v62_rhigh, sf_hot_1v62_rlow | sf | 1.62 | 85 | high, low | the switch's least margin at nominal IREF |
| fs_cold_1v62_rhigh, fs_cold_1v62_rlow | fs | 1.62 | -40 | high, low | slow NMOS stack under a fast mirror |
| fs_hot_1v62_rhigh, fs_hot_1v62_rlow | fs | 1.62 | 85 | high, low | high VCAS, the cascode's least margin at nominal IREF |

IREF is a deck parameter (`iref`, 78.2 uA unless a corner's params set it). The datasheet states 78.2 uA +-10 %, and these crossings take its ends where they bind:

| crossing | process | supply (V) | temperature (C) | resistors, capacitors | IREF (uA) |
|---|---|---|---|---|---|
| ss_cold_iref_high | ss | 1.62 | -40 | high | 86.02 |
| ss_hot_iref_high | ss | 1.62 | 85 | high | 86.02 |
| sf_hot_1v62_rhigh_iref_high | sf | 1.62 | 85 | high | 86.02 |
| ff_hot_iref_low | ff | 1.98 | 85 | low | 70.38 |
| ff_hot_iref_high | ff | 1.98 | 85 | low | 86.02 |

We run the bias and fullscale benches (dac_bias, dac_array, dac_switch, dac_load), the crossing bench (dac_latch with its switch and dac_clkbuf) and the start-up bench (dac_bias from zero) with `make crossings`, which calls `signoff sim benches/crossings.toml` on the same rows and decks as CI. `make crossings` also runs the settle bench (the whole circuit) at the first four crossings. The array is the extracted layout. These runs are not part of CI.

## Results

The tables were written by scripts/crossings_table.py from the runs build/crossings and build/crossings_iref, on the tree with the switches at L 0.3 um (the same commands as `make crossings`, two runs at a time). The array was then still drawn at its first pitch, which changes only capacitance, and none of these benches is a transient of the array. The start-up diodes of dac_bias (note "Power-up current") came later. The startup_time, startup_current, bias_saturation and vcas_diode_current rows were then rerun with the diodes in place by `signoff sim benches/crossings.toml bias startup` at all 17 corners (run build/crossings_bias, schematic), and those rows are taken from that run. The diodes moved the bias bench's figures in the fourth digit at most, so the other rows stand. The status column is signoff's over all corners of one run, and it calls the rows "met on the schematic" because only the array is drawn. Rows marked information are printed figures with no limit.

| row | limit | ss_cold_rlow | ss_hot_rlow | ff_hot_1v62 | ff_hot_1v62_rhigh | unit | status |
|---|---|---|---|---|---|---|---|
| fullscale_outp | at least 9.8, at most 10.2 | 9.999 | 9.999 | 9.999 | 9.999 | mA | met on the schematic |
| fullscale_outn | at least 9.8, at most 10.2 | 9.999 | 9.999 | 9.999 | 9.999 | mA | met on the schematic |
| source_saturation_0 | at least 0.05 | 0.1441 | 0.1705 | 0.1308 | 0.1308 | V | met on the schematic |
| source_saturation_1023 | at least 0.05 | 0.1441 | 0.1705 | 0.1308 | 0.1308 | V | met on the schematic |
| cascode_saturation_0 | at least 0.05 | 0.2361 | 0.1184 | 0.1967 | 0.1923 | V | met on the schematic |
| cascode_saturation_1023 | at least 0.05 | 0.2361 | 0.1184 | 0.1967 | 0.1923 | V | met on the schematic |
| switch_saturation_0 | at least 0 | 0.4397 | 0.2956 | 0.2705 | 0.1253 | V | met on the schematic |
| switch_saturation_1023 | at least 0 | 0.4397 | 0.2956 | 0.2705 | 0.1253 | V | met on the schematic |
| crossing_rise | at least 0.55 | 0.8121 | 0.8456 | 0.8246 | 0.8246 | ratio | met on the schematic |
| crossing_fall | at least 0.55 | 0.7741 | 0.8131 | 0.7978 | 0.7978 | ratio | met on the schematic |
| startup_time | at most 100 | 31.37 | 42.31 | 38.31 | 38.31 | us | met on the schematic |
| startup_current | at most 1.5 | 1.035 | 1.033 | 1.03 | 1.03 | ratio | met on the schematic |
| bias_saturation | at least 0.05 | 0.1202 | 0.1725 | 0.1318 | 0.1318 | V | met on the schematic |
| vcas_diode_current | at least 0.95, at most 1.05 | 0.9843 | 0.9857 | 0.9937 | 0.9937 | ratio | met on the schematic |
| bias.vcas_v | | 1.163 | 1.243 | 1.153 | 1.153 | | information |
| bias.vbn_v | | 0.8527 | 0.8388 | 0.8039 | 0.8039 | | information |
| fullscale.outp_ratio | | 0.9999 | 0.9999 | 0.9999 | 0.9999 | | information |
| fullscale.outn_ratio | | 0.9999 | 0.9999 | 0.9999 | 0.9999 | | information |

| row | limit | sf_cold_1v62_rhigh | sf_hot_1v62_rhigh | fs_cold_1v62_rhigh | fs_hot_1v62_rhigh | sf_cold_1v62_rlow | sf_hot_1v62_rlow | fs_cold_1v62_rlow | fs_hot_1v62_rlow | unit | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fullscale_outp | at least 9.8, at most 10.2 | 9.999 | 9.999 | 9.998 | 9.998 | 9.999 | 9.999 | 9.998 | 9.998 | mA | met on the schematic |
| fullscale_outn | at least 9.8, at most 10.2 | 9.999 | 9.999 | 9.998 | 9.998 | 9.999 | 9.999 | 9.998 | 9.998 | mA | met on the schematic |
| source_saturation_0 | at least 0.05 | 0.1229 | 0.1433 | 0.1338 | 0.1559 | 0.1229 | 0.1434 | 0.1338 | 0.156 | V | met on the schematic |
| source_saturation_1023 | at least 0.05 | 0.1229 | 0.1433 | 0.1338 | 0.1559 | 0.1229 | 0.1434 | 0.1338 | 0.156 | V | met on the schematic |
| cascode_saturation_0 | at least 0.05 | 0.3069 | 0.1886 | 0.2314 | 0.119 | 0.3094 | 0.1933 | 0.2335 | 0.1222 | V | met on the schematic |
| cascode_saturation_1023 | at least 0.05 | 0.3069 | 0.1886 | 0.2314 | 0.119 | 0.3094 | 0.1933 | 0.2335 | 0.1222 | V | met on the schematic |
| switch_saturation_0 | at least 0 | 0.2691 | 0.1099 | 0.3244 | 0.165 | 0.3994 | 0.2553 | 0.4548 | 0.3105 | V | met on the schematic |
| switch_saturation_1023 | at least 0 | 0.2691 | 0.1099 | 0.3244 | 0.165 | 0.3994 | 0.2553 | 0.4548 | 0.3105 | V | met on the schematic |
| crossing_rise | at least 0.55 | 0.7654 | 0.802 | 0.8372 | 0.8674 | 0.7654 | 0.802 | 0.8371 | 0.8674 | ratio | met on the schematic |
| crossing_fall | at least 0.55 | 0.7445 | 0.7832 | 0.7952 | 0.8366 | 0.7446 | 0.7832 | 0.7952 | 0.8366 | ratio | met on the schematic |
| startup_time | at most 100 | 29.72 | 39.91 | 30.12 | 40.64 | 29.72 | 39.9 | 30.22 | 40.63 | us | met on the schematic |
| startup_current | at most 1.5 | 1.031 | 1.03 | 1.036 | 1.033 | 1.031 | 1.03 | 1.036 | 1.033 | ratio | met on the schematic |
| bias_saturation | at least 0.05 | 0.09495 | 0.144 | 0.1358 | 0.1583 | 0.09495 | 0.144 | 0.1358 | 0.1583 | V | met on the schematic |
| vcas_diode_current | at least 0.95, at most 1.05 | 0.9848 | 0.9893 | 0.9899 | 0.9897 | 0.9848 | 0.9893 | 0.9899 | 0.9897 | ratio | met on the schematic |
| bias.vcas_v | | 1.085 | 1.157 | 1.163 | 1.237 | 1.085 | 1.157 | 1.163 | 1.237 | | information |
| bias.vbn_v | | 0.8075 | 0.7932 | 0.8638 | 0.8494 | 0.8075 | 0.7932 | 0.8638 | 0.8494 | | information |
| fullscale.outp_ratio | | 0.9999 | 1 | 0.9998 | 0.9999 | 0.9999 | 1 | 0.9998 | 0.9999 | | information |
| fullscale.outn_ratio | | 0.9999 | 1 | 0.9998 | 0.9999 | 0.9999 | 1 | 0.9998 | 0.9999 | | information |

| row | limit | ss_cold_iref_high | ss_hot_iref_high | sf_hot_1v62_rhigh_iref_high | ff_hot_iref_low | ff_hot_iref_high | unit | status |
|---|---|---|---|---|---|---|---|---|
| fullscale_outp | at least 9.8, at most 10.2 | 11 | 11 | 11 | 9.002 | 11 | mA | missed on the schematic |
| fullscale_outn | at least 9.8, at most 10.2 | 11 | 11 | 11 | 9.002 | 11 | mA | missed on the schematic |
| source_saturation_0 | at least 0.05 | 0.1522 | 0.1814 | 0.1535 | 0.1289 | 0.1501 | V | met on the schematic |
| source_saturation_1023 | at least 0.05 | 0.1522 | 0.1814 | 0.1535 | 0.1289 | 0.1501 | V | met on the schematic |
| cascode_saturation_0 | at least 0.05 | 0.2073 | 0.07536 | 0.1495 | 0.5412 | 0.4675 | V | met on the schematic |
| cascode_saturation_1023 | at least 0.05 | 0.2073 | 0.07536 | 0.1495 | 0.5412 | 0.4675 | V | met on the schematic |
| switch_saturation_0 | at least 0 | 0.2577 | 0.09203 | 0.05248 | 0.3594 | 0.2726 | V | met on the schematic |
| switch_saturation_1023 | at least 0 | 0.2577 | 0.09203 | 0.05248 | 0.3594 | 0.2726 | V | met on the schematic |
| crossing_rise | at least 0.55 | 0.8132 | 0.8459 | 0.8073 | 0.8114 | 0.8136 | ratio | met on the schematic |
| crossing_fall | at least 0.55 | 0.7778 | 0.8126 | 0.7834 | 0.7878 | 0.7894 | ratio | met on the schematic |
| startup_time | at most 100 | 30.13 | 40.86 | 38.58 | 39.64 | 36.87 | us | met on the schematic |
| startup_current | at most 1.5 | 1.035 | 1.031 | 1.029 | 1.036 | 1.036 | ratio | met on the schematic |
| bias_saturation | at least 0.05 | 0.103 | 0.159 | 0.138 | 0.1263 | 0.1478 | V | met on the schematic |
| vcas_diode_current | at least 0.95, at most 1.05 | 0.9808 | 0.9811 | 0.9854 | 1.014 | 1.009 | ratio | met on the schematic |
| bias.vcas_v | | 1.188 | 1.28 | 1.192 | 1.123 | 1.195 | | information |
| bias.vbn_v | | 0.8649 | 0.8556 | 0.8099 | 0.7865 | 0.8204 | | information |
| fullscale.outp_ratio | | 0.9999 | 0.9998 | 0.9999 | 1 | 1 | | information |
| fullscale.outn_ratio | | 0.9999 | 0.9998 | 0.9999 | 1 | 1 | | information |
| bias.iref_ua | | 86.02 | 86.02 | 86.02 | 70.38 | 86.02 | | information |

### Settle bench at the first four crossings

The whole circuit at the first four crossings, on the present tree (switches at L 0.3 um, the 7 um by 20.5 um pitch, the bias after its start-up repair with the VCAS diode at W 0.8 um and the mirror at W/L 40/2). Runs `signoff sim benches/crossings.toml settle --corner ss_cold_rlow,ss_hot_rlow,ff_hot_1v62,ff_hot_1v62_rhigh -j 1 --out build/crossings_settle`, the settle part of `make crossings` (extracted array, the other blocks as schematics, the logic as kit cells). The ss_cold_rlow run was stopped by the kernel for memory another job took, and was run again alone with the same command. The kicks are bounded at 20 uV and 2 mV by the settle post script, which refuses a run beyond them.

| figure | limit | ss_cold_rlow | ss_hot_rlow | ff_hot_1v62 | ff_hot_1v62_rhigh |
|---|---|---|---|---|---|
| settling, 511 to 512 into 0.5 LSB (ns) | at most 8 | 2.081 | 1.964 | 1.041 | 1.049 |
| VBN kick at the first judged sample (uV) | within 20 | -1.34 | -2.19 | -2.43 | -4.29 |
| VCAS kick at the first judged sample (mV) | within 2 | -0.011 | -0.019 | -0.019 | -0.033 |
| one LSB of V(OUTN) - V(OUTP) (mV) | | 0.803 | 0.897 | 0.895 | 1.183 |
| glitch peak, largest distance from the final level (LSB) | | 3.08 | 2.30 | 1.74 | 1.47 |
| glitch impulse (pV s) | | 1.85 | 1.94 | 1.42 | 1.73 |
| lowest common node during the step (V) | | 0.639 | 0.684 | 0.725 | 0.723 |
| switch-gate crossing spread, switches 32, B0, B3 (ps) | | 31 | 39 | 26 | 26 |

Every crossing meets the settling row with at least 5.9 ns to spare. The VBN kick at ff, 85 C, 1.62 V with the resistors high is now -4.3 uV, against -15.3 uV before the bias repair and the longer switches: the L 0.3 um switch moves its common node far less with the output. Each run took 3.7 to 4.2 CPU minutes and peaked at 6.49 GB. The glitch figures are read with the 1 ns step ceiling of the CI deck (note "Glitch of the 511 to 512 step").

## Findings

- The fullscale rows miss at the IREF crossings by construction, because full scale is 1023 x IREF / 8 and the rows hold the nominal 10 mA. The ratio to 1023 x IREF / 8 stays within 0.0002 of 1 at every crossing.
- The least cascode margin is 75 mV at ss, 85 C with IREF 10 % high (53 mV with the switches at L 0.15 um, whose common node sat lower). A higher IREF raises VCAS and lowers the switch common nodes together, so the datasheet range should not be widened past +10 % without moving VCAS.
- The least switch margin is 52 mV at sf, 85 C, 1.62 V with IREF high, and 110 mV there at nominal IREF (79 and 132 mV at L 0.15 um). The longer switch trades some of its own margin for the cascode's (note "Output stage for 10 MHz SFDR").
- With the start-up diodes in dac_bias, power-up draws at most 1.036 times its settled AVDD current at every crossing, and the bias takes 29.7 to 42.3 us to reach its band, about 10 us more than before, because VBN no longer overshoots and no longer speeds up VCAS.
- The first run after the array was drawn could not read the element margins, because the extracted array renumbers its devices. The bias bench now reads replicas held at the bus voltages (note "Bias bench on the extracted array").
- With 240 pF on VCAS, the settle bench refused ff_hot_1v62_rhigh with a VBN kick of -23.8 uV against its 20 uV bound. We raised the VCAS decoupling to 480 pF and the VBN decoupling to 100 pF (note "VBN kick after a code step").
