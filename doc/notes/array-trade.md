# Array trade for the stretch INL row

The stretch row inl_stretch holds the INL 99th percentile of the 500 seeds at 0.3 LSB. Today's array (unit source W 5 um, L 5.2 um, cascode W 5 um, L 0.5 um, pitch 7 x 20.5 um, trunks at the left edge) reads 0.330 to 0.379 LSB on the model (run build/trade/runs/today, below), worst at ss_cold, where the unit spread is largest (0.548 %). A larger unit lowers the spread, but the array then grows and each source's bus with it, and the bus is most of the common-node capacitance C_com that sets SFDR at 10 MHz (note "Common-node charge in the model"). We compared trial arrays on the model bench before drawing any of them.

A trial may be chosen only if it meets both rows below at every corner, and a C_com above today's 1.06 pF at ss_hot is accepted only where SFDR is at least 63 dBc at every corner. We apply the rule at tt, ss_cold, ss_hot and ff_hot, and at ss_hot with IREF 10 % high (86.02 uA).

| row | figure | limit |
|---|---|---|
| inl_stretch | model.inl_p99_lsb | at most 0.3 LSB |
| sfdr_10m | model.sfdr_10m_dbc | at least 60 dBc, and 63 dBc with a C_com above 1.06 pF |

## How a trial is simulated

The model bench runs its block decks on today's extracted array and changes it for a trial with these options. Nothing is drawn or extracted for a trial.

| option | what changes |
|---|---|
| `--trial-unit W,L[,CASCODE_W]` | every unit source of dac_array and the reference copies XMR1 to XMR8 and XMK1 and XMK2 of dac_bias at W x L, and every cascode of either (XCR, XCK) at CASCODE_W, W when not given, with the junction areas scaled by the width |
| `--bus-scale S` | the extracted wiring of every bus, to the other nets and to the other buses, times S. The devices' part of C_com (cascode drains and switch pair) is still measured at the AC point |
| `--pitch X,Y[,CHANNEL]` | the element centres under the seeded gradient, with a channel between columns 16 and 17 |
| `--switch-length L` | every switch pair and gate pad at L with the same W/L, the binary widths scaled and not trimmed again |
| corner parameter iref | IREF of the core, set after it |

The kit's mismatch (seed 11) gives each trial its own unit spread, and the model's 500 seeds are the same in every run. The element pattern of today's extracted ground (array/element_pattern.csv) stays in place. The bench now also prints Vds - Vdsat of the unit source and cascode of one element on S1, S32, S33 and S63, and of their conducting switches, at codes 0 and 1023, as the bias bench does.

benches/trade.toml adds the model_trial bench and the corner ss_hot_iref_high to the sign-off configuration. `make array-trade` runs scripts/array_trade.py, which runs today's array first, fits the capacitance per um from its extraction, works out every trial's bus scale and then runs the trials of scripts/array_trials.json. Each trial is one run of

    signoff sim benches/trade.toml model_trial --corner tt,ss_cold,ss_hot,ff_hot,ss_hot_iref_high -j 3 -D trial="OPTIONS" --out build/trade/runs/TRIAL

which takes about 5 minutes with three runs at once (about 2.3 CPU minutes and 2.6 GB a run).

## Bus capacitance per um

We split each unary bus's extracted capacitance (capacitance only, the netlist of run build/trade/runs/today) into its trunk and its tracks. The trunk's part is its coupling to the two trunks beside it, and the rest is counted per um of track from each element's drain stub to the trunk.

| part | length per source | capacitance | per um |
|---|---|---|---|
| met4 trunk | 653 um | 153 fF | 0.234 fF/um |
| met2 and met3 tracks, stubs and via stacks | 2,358 um | 673 fF | 0.286 fF/um (10 % spread over the 63 buses) |
| total, estimated from the two figures | | 0.828 pF | |
| total, extracted | | 0.826 pF | |

The stubs and via stacks, which do not grow with the array, are counted with the tracks, so a longer trial's estimate errs high. The per-layer fit of the note "Drawn unit array" (0.12 fF/um on met2, 0.20 fF/um on met3) is the capacitance that a track adds at its trunk end, where few neighbours remain, and would put a longer track too low. A trial's bus scale is its mean unary bus capacitance from these two figures over today's, with every track and trunk length taken from the map and the trial's geometry.

## Trial geometry

Every trial keeps the unit source's W/L at 0.96, so the overdrive and headroom stay today's. The areas are 52 um2 (W 7.07 um, L 7.35 um, 2 times today's), 72.8 um2 (8.37 x 8.70, 2.8 times), 83.2 um2 (8.94 x 9.30, 3.2 times) and 93.6 um2 (9.49 x 9.87, 3.6 times). The pitch follows from today's cell, and the cells on their side are estimated, not drawn.

- Upright, as today: pitch X = W + 2.0 um (gate, poly ends and contacts, poly spacing) and Y = L + 15.3 um (the element band and today's channel of 16 slots with its shield rails).
- On its side, with the source and cascode channels along x: X = L + 4.8 um and Y = W + 17.0 um, which adds the gate ends, the tap and the three row rails above the width.
- Trunks at the left edge, as today, or in a channel of 64.2 um between columns 16 and 17 (68 trunks at 0.9 um with 1.5 um each side). With the channel each half's tracks run to it, the left half in slots 0 to 7 and the right half in slots 8 to 15, so no two tracks meet. Eight slots a row would do if the trunk order let the halves share them, which we did not try.

A trial may also scale the tracks' capacitance per um (track_factor) or its whole bus estimate (bus_margin). The outline below is the 32 x 32 elements alone, without the dummy ring and the trunks at the edge.

## Results

Every figure below is from the model, with today's extracted array changed as above, and comes from run build/trade/runs/TRIAL of the command in "How a trial is simulated" with the trial's options from scripts/array_trials.json. The verdict applies the rule at all five corners. The trials named bus120 repeat a trial with its estimated bus wiring 20 % higher, to see how much of the choice rests on the estimate.

| trial | unit W x L (um) | pitch (um) | outline (um) | area (mm2) | aspect | bus scale | worst INL p99 (LSB) | worst SFDR (dBc) | C_com at ss_hot (pF) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| today | 5 x 5.2 | 7 x 20.5 | 224 x 656 | 0.147 | 2.93 | 1.000 | 0.379 | 64.3 | 1.061 | fails: INL 0.379 LSB |
| unit2x | 7.07 x 7.35 | 9.07 x 22.65 | 290 x 725 | 0.210 | 2.50 | 1.209 | 0.327 | 62.8 | 1.295 | fails: INL 0.327 LSB, C_com 1.295 pF with SFDR 62.8 dBc |
| unit28x | 8.37 x 8.70 | 10.37 x 24 | 332 x 768 | 0.255 | 2.31 | 1.340 | 0.306 | 61.9 | 1.442 | fails: INL 0.306 LSB, C_com 1.442 pF with SFDR 61.9 dBc |
| side28x | 8.37 x 8.70 | 13.5 x 25.37, channel 64.2 | 496 x 812 | 0.403 | 1.64 | 1.005 | 0.291 | 63.6 | 1.165 | may be chosen |
| side28x_cascode5 | 8.37 x 8.70 | 13.5 x 25.37, channel 64.2 | 496 x 812 | 0.403 | 1.64 | 1.005 | 0.291 | 64.5 | 1.067 | may be chosen |
| side36x_cascode5 | 9.49 x 9.87 | 14.67 x 26.49, channel 64.2 | 534 x 848 | 0.452 | 1.59 | 1.067 | 0.282 | 64.1 | 1.119 | may be chosen |
| side36x_switch05 | 9.49 x 9.87 | 14.67 x 26.49, channel 64.2 | 534 x 848 | 0.452 | 1.59 | 1.067 | 0.282 | 65.8 | 1.312 | may be chosen |
| side28x_switch05 | 8.37 x 8.70 | 13.5 x 25.37, channel 64.2 | 496 x 812 | 0.403 | 1.64 | 1.005 | 0.291 | 66.1 | 1.260 | may be chosen |
| side28x_cascode5_bus120 | 8.37 x 8.70 | 13.5 x 25.37, channel 64.2 | 496 x 812 | 0.403 | 1.64 | 1.206 | 0.291 | 63.3 | 1.233 | may be chosen |
| unit28x_cascode5 | 8.37 x 8.70 | 10.37 x 24 | 332 x 768 | 0.255 | 2.31 | 1.340 | 0.305 | 62.6 | 1.344 | fails: INL 0.305 LSB, C_com 1.344 pF with SFDR 62.6 dBc |
| side28x_left | 8.37 x 8.70 | 13.5 x 25.37 | 432 x 812 | 0.351 | 1.88 | 1.638 | 0.314 | 61.1 | 1.591 | fails: INL 0.314 LSB, C_com 1.591 pF with SFDR 61.1 dBc |
| side32x_cascode5 | 8.94 x 9.30 | 14.1 x 25.94, channel 64.2 | 515 x 830 | 0.428 | 1.61 | 1.036 | 0.286 | 64.3 | 1.094 | may be chosen |
| side36x_cascode5_bus120 | 9.49 x 9.87 | 14.67 x 26.49, channel 64.2 | 534 x 848 | 0.452 | 1.59 | 1.280 | 0.282 | 62.9 | 1.296 | fails: C_com 1.296 pF with SFDR 62.9 dBc |
| side32x_cascode5_bus120 | 8.94 x 9.30 | 14.1 x 25.94, channel 64.2 | 515 x 830 | 0.428 | 1.61 | 1.244 | 0.286 | 63.1 | 1.265 | may be chosen |
| side32x_spaced | 8.94 x 9.30 | 14.1 x 28.5, channel 64.2 | 515 x 912 | 0.470 | 1.77 | 0.956 | 0.287 | 64.8 | 1.027 | may be chosen |

The margins are the least Vds - Vdsat at codes 0 and 1023 of the devices checked.

| trial | corner | unit sigma (%) | INL p99 (LSB) | C_com (pF) | SFDR 10 MHz (dBc) | 1 + A | least margin of source, cascode, switch (mV) |
|---|---|---|---|---|---|---|---|
| today | tt | 0.454 | 0.352 | 1.010 | 67.7 | 69.3 | 150, 357, 303 |
| today | ss_cold | 0.548 | 0.379 | 1.049 | 67.2 | 75.8 | 148, 233, 301 |
| today | ss_hot | 0.396 | 0.335 | 1.061 | 65.0 | 62.0 | 175, 107, 142 |
| today | ff_hot | 0.400 | 0.337 | 0.979 | 68.4 | 66.0 | 144, 496, 310 |
| today | ss_hot_iref_high | 0.376 | 0.330 | 1.079 | 64.3 | 58.0 | 186, 67, 84 |
| unit2x | tt | 0.319 | 0.306 | 1.228 | 66.5 | 69.3 | 168, 350, 304 |
| unit2x | ss_cold | 0.386 | 0.327 | 1.274 | 66.0 | 75.8 | 167, 224, 302 |
| unit2x | ss_hot | 0.279 | 0.295 | 1.295 | 63.5 | 62.0 | 194, 101, 142 |
| unit2x | ff_hot | 0.281 | 0.296 | 1.189 | 67.1 | 66.0 | 160, 492, 310 |
| unit2x | ss_hot_iref_high | 0.265 | 0.292 | 1.324 | 62.8 | 58.0 | 206, 61, 84 |
| unit28x | tt | 0.268 | 0.291 | 1.364 | 65.7 | 69.3 | 175, 347, 304 |
| unit28x | ss_cold | 0.325 | 0.306 | 1.415 | 65.3 | 75.8 | 174, 221, 302 |
| unit28x | ss_hot | 0.234 | 0.284 | 1.442 | 62.6 | 62.0 | 203, 98, 143 |
| unit28x | ff_hot | 0.236 | 0.284 | 1.322 | 66.3 | 66.0 | 168, 489, 310 |
| unit28x | ss_hot_iref_high | 0.222 | 0.279 | 1.477 | 61.9 | 58.0 | 214, 58, 84 |
| side28x | tt | 0.268 | 0.277 | 1.087 | 67.6 | 69.3 | 175, 347, 304 |
| side28x | ss_cold | 0.325 | 0.291 | 1.138 | 67.1 | 75.8 | 174, 221, 302 |
| side28x | ss_hot | 0.234 | 0.266 | 1.165 | 64.4 | 62.0 | 203, 98, 143 |
| side28x | ff_hot | 0.236 | 0.266 | 1.045 | 68.3 | 66.0 | 168, 489, 310 |
| side28x | ss_hot_iref_high | 0.222 | 0.263 | 1.200 | 63.6 | 58.0 | 214, 58, 84 |
| side28x_cascode5 | tt | 0.268 | 0.277 | 1.015 | 68.2 | 69.3 | 149, 358, 304 |
| side28x_cascode5 | ss_cold | 0.324 | 0.291 | 1.054 | 67.7 | 75.8 | 148, 233, 302 |
| side28x_cascode5 | ss_hot | 0.234 | 0.266 | 1.067 | 65.2 | 62.0 | 174, 107, 143 |
| side28x_cascode5 | ff_hot | 0.235 | 0.266 | 0.984 | 68.8 | 66.0 | 140, 498, 310 |
| side28x_cascode5 | ss_hot_iref_high | 0.222 | 0.262 | 1.086 | 64.5 | 58.0 | 185, 67, 85 |
| side36x_cascode5 | tt | 0.235 | 0.268 | 1.067 | 67.8 | 69.4 | 149, 358, 304 |
| side36x_cascode5 | ss_cold | 0.285 | 0.282 | 1.106 | 67.4 | 75.8 | 148, 234, 302 |
| side36x_cascode5 | ss_hot | 0.206 | 0.260 | 1.119 | 64.8 | 62.0 | 174, 108, 143 |
| side36x_cascode5 | ff_hot | 0.207 | 0.261 | 1.036 | 68.4 | 66.1 | 140, 498, 310 |
| side36x_cascode5 | ss_hot_iref_high | 0.196 | 0.258 | 1.138 | 64.1 | 58.0 | 185, 68, 85 |
| side36x_switch05 | tt | 0.235 | 0.268 | 1.233 | 70.0 | 105.1 | 149, 382, 275 |
| side36x_switch05 | ss_cold | 0.285 | 0.282 | 1.317 | 69.5 | 116.7 | 148, 261, 272 |
| side36x_switch05 | ss_hot | 0.206 | 0.260 | 1.312 | 66.5 | 88.5 | 174, 131, 114 |
| side36x_switch05 | ff_hot | 0.207 | 0.261 | 1.171 | 70.7 | 98.0 | 140, 518, 282 |
| side36x_switch05 | ss_hot_iref_high | 0.196 | 0.258 | 1.323 | 65.8 | 81.8 | 185, 91, 55 |
| side28x_switch05 | tt | 0.268 | 0.277 | 1.181 | 70.3 | 105.1 | 149, 382, 275 |
| side28x_switch05 | ss_cold | 0.324 | 0.291 | 1.265 | 69.7 | 116.6 | 148, 260, 272 |
| side28x_switch05 | ss_hot | 0.234 | 0.266 | 1.260 | 66.8 | 88.5 | 175, 131, 114 |
| side28x_switch05 | ff_hot | 0.235 | 0.266 | 1.119 | 71.0 | 98.0 | 141, 518, 282 |
| side28x_switch05 | ss_hot_iref_high | 0.222 | 0.262 | 1.271 | 66.1 | 81.8 | 186, 91, 55 |
| side28x_cascode5_bus120 | tt | 0.268 | 0.277 | 1.181 | 66.9 | 69.3 | 149, 358, 304 |
| side28x_cascode5_bus120 | ss_cold | 0.324 | 0.291 | 1.220 | 66.5 | 75.8 | 148, 233, 302 |
| side28x_cascode5_bus120 | ss_hot | 0.234 | 0.266 | 1.233 | 64.0 | 62.0 | 174, 107, 143 |
| side28x_cascode5_bus120 | ff_hot | 0.235 | 0.266 | 1.150 | 67.5 | 66.0 | 140, 498, 310 |
| side28x_cascode5_bus120 | ss_hot_iref_high | 0.222 | 0.262 | 1.252 | 63.3 | 58.0 | 185, 67, 85 |
| unit28x_cascode5 | tt | 0.268 | 0.291 | 1.292 | 66.1 | 69.3 | 149, 358, 304 |
| unit28x_cascode5 | ss_cold | 0.324 | 0.305 | 1.331 | 65.8 | 75.8 | 148, 233, 302 |
| unit28x_cascode5 | ss_hot | 0.234 | 0.284 | 1.344 | 63.2 | 62.0 | 174, 107, 143 |
| unit28x_cascode5 | ff_hot | 0.235 | 0.284 | 1.261 | 66.7 | 66.0 | 140, 498, 310 |
| unit28x_cascode5 | ss_hot_iref_high | 0.222 | 0.279 | 1.363 | 62.6 | 58.0 | 185, 67, 85 |
| side28x_left | tt | 0.268 | 0.296 | 1.539 | 64.7 | 69.3 | 149, 358, 304 |
| side28x_left | ss_cold | 0.324 | 0.314 | 1.578 | 64.4 | 75.8 | 148, 233, 302 |
| side28x_left | ss_hot | 0.234 | 0.287 | 1.591 | 61.8 | 62.0 | 174, 107, 143 |
| side28x_left | ff_hot | 0.235 | 0.288 | 1.507 | 65.2 | 66.0 | 140, 498, 310 |
| side28x_left | ss_hot_iref_high | 0.222 | 0.285 | 1.609 | 61.1 | 58.0 | 185, 67, 85 |
| side32x_cascode5 | tt | 0.250 | 0.272 | 1.042 | 68.0 | 69.3 | 149, 358, 304 |
| side32x_cascode5 | ss_cold | 0.303 | 0.286 | 1.081 | 67.6 | 75.8 | 148, 233, 302 |
| side32x_cascode5 | ss_hot | 0.219 | 0.263 | 1.094 | 65.0 | 62.0 | 174, 107, 143 |
| side32x_cascode5 | ff_hot | 0.220 | 0.263 | 1.010 | 68.6 | 66.0 | 140, 498, 310 |
| side32x_cascode5 | ss_hot_iref_high | 0.208 | 0.260 | 1.113 | 64.3 | 58.0 | 185, 67, 85 |
| side36x_cascode5_bus120 | tt | 0.235 | 0.268 | 1.243 | 66.5 | 69.4 | 149, 358, 304 |
| side36x_cascode5_bus120 | ss_cold | 0.285 | 0.282 | 1.283 | 66.2 | 75.8 | 148, 234, 302 |
| side36x_cascode5_bus120 | ss_hot | 0.206 | 0.260 | 1.296 | 63.6 | 62.0 | 174, 108, 143 |
| side36x_cascode5_bus120 | ff_hot | 0.207 | 0.261 | 1.212 | 67.1 | 66.1 | 140, 498, 310 |
| side36x_cascode5_bus120 | ss_hot_iref_high | 0.196 | 0.258 | 1.315 | 62.9 | 58.0 | 185, 68, 85 |
| side32x_cascode5_bus120 | tt | 0.250 | 0.272 | 1.213 | 66.7 | 69.3 | 149, 358, 304 |
| side32x_cascode5_bus120 | ss_cold | 0.303 | 0.286 | 1.252 | 66.3 | 75.8 | 148, 233, 302 |
| side32x_cascode5_bus120 | ss_hot | 0.219 | 0.263 | 1.265 | 63.8 | 62.0 | 174, 107, 143 |
| side32x_cascode5_bus120 | ff_hot | 0.220 | 0.263 | 1.182 | 67.3 | 66.0 | 140, 498, 310 |
| side32x_cascode5_bus120 | ss_hot_iref_high | 0.208 | 0.260 | 1.284 | 63.1 | 58.0 | 185, 67, 85 |
| side32x_spaced | tt | 0.250 | 0.270 | 0.975 | 68.5 | 69.3 | 149, 358, 304 |
| side32x_spaced | ss_cold | 0.303 | 0.287 | 1.014 | 68.1 | 75.8 | 148, 233, 302 |
| side32x_spaced | ss_hot | 0.219 | 0.264 | 1.027 | 65.5 | 62.0 | 174, 107, 143 |
| side32x_spaced | ff_hot | 0.220 | 0.264 | 0.944 | 69.2 | 66.0 | 140, 498, 310 |
| side32x_spaced | ss_hot_iref_high | 0.208 | 0.262 | 1.046 | 64.8 | 58.0 | 185, 67, 85 |

## What each lever gives

- Unit area. The spread follows one over the square root of the area at every corner: 0.548 % at ss_cold today, 0.386 % at 2 times, 0.325 % at 2.8 times, 0.306 % at 3.2 times and 0.285 % at 3.6 times. Drawn upright with the trunks at the left edge, 2 and 2.8 times miss the INL row (0.327 and 0.305 to 0.306 LSB at ss_cold), and their longer tracks put C_com at 1.30 to 1.44 pF at ss_hot, with SFDR below 63 dBc at ss_hot with IREF high.
- Trunks in a central channel. On the outline of the cells on their side the tracks shrink from 4,074 um to 2,242 um a source, about today's 2,358 um, and C_com falls from 1.591 to 1.067 pF at ss_hot (side28x_left against side28x_cascode5). The worst INL moves from 0.314 to 0.291 LSB too. That gain comes from the seeded gradient being laid over element centres that the channel spreads apart, not from better matching, so we do not count on it alone.
- Cascode at W 5 um. A wider source does not need a wider cascode, since the current is the same. Keeping today's cascode saves 0.10 pF of drain junction at ss_hot (1.165 against 1.067 pF, 0.8 dB of SFDR), and it keeps the cascode's margin at today's 67 mV at ss_hot with IREF high, where a cascode at the source's width has 58 mV. dac_bias's XCR1 to XCR8 and XCK1 and XCK2 stay as they are.
- Switch of L 0.5 um. SFDR gains 1.6 to 2.2 dB although C_com grows by about 0.19 pF with the switch's junctions, but the switch's margin at ss_hot with IREF high falls from 85 to 55 mV, the step's delay grows from 0.59 to 0.75 ns at ss_hot, and the latch would drive about four times the gate area. We keep L 0.3 um, so the steering column is unchanged.
- Track spacing and metal. The note "Drawn unit array" measured two variants of today's array: slots at 0.8 um (6 % less bus capacitance, rows 2.56 um taller) and the met4 plane cut back over the channels (4.5 % less). Together they take about 13 % off the tracks' capacitance per um, which side32x_spaced applies to the chosen outline with its taller rows (track factor 0.87 in scripts/array_trials.json). C_com falls from 1.094 to 1.027 pF at ss_hot and SFDR rises by 0.5 dB, while the grid grows by 10 % and the INL stays within 0.001 LSB. We keep it in hand for the drawing, should the drawn C_com come out above the 1.10 pF row.
- Outline. The cells on their side bring the aspect from 2.93 to about 1.6, and the element grid grows from 0.147 mm2 to 0.40 to 0.45 mm2.

Every trial keeps the unit's overdrive, so the source's margin stays within 30 mV of today's, and the cascode's and switch's margins are today's wherever the cascode and switch are.

## Choice

We choose side32x_cascode5: the unit source at W 8.94 um and L 9.30 um (83.2 um2, 3.2 times today's) on its side, the cascode at today's W 5 um and L 0.5 um, the trunks in a 64.2 um channel between columns 16 and 17, and the switch at L 0.3 um. On the model it gives 0.260 to 0.286 LSB of INL (worst at ss_cold) and 64.3 to 68.6 dBc of SFDR (worst at ss_hot with IREF high), with C_com at 1.094 pF at ss_hot. It keeps the rule with 0.014 LSB and 1.3 dB to spare, and still keeps it with its bus wiring 20 % above the estimate (63.1 dBc at worst).

The other trials that pass were set aside for these reasons.

- side28x_cascode5 has the lowest C_com (1.067 pF) but only 0.009 LSB of INL margin, and part of its INL comes from the channel's effect on the seeded gradient.
- side36x_cascode5 has 0.018 LSB of INL margin, but with its bus 20 % above the estimate SFDR falls to 62.9 dBc at ss_hot with IREF high.
- side28x keeps a cascode at the source's width, which costs 0.8 dB and 9 mV of cascode margin and gains no INL.
- The L 0.5 um switch trials change the steering column and the switch's headroom, which the margins above do not need.

signoff/dac.toml holds the model bench's ccom_pf at ss_hot to 1.10 pF (row common_node_capacitance), the chosen array's value rounded up. Today's array reads 1.061 pF against it (`signoff sim signoff/dac.toml model --corner ss_hot`, run build/trade/row_check, model, extracted array).

## Drawing the choice

The choice is not drawn yet, so inl_stretch still reads today's 0.330 to 0.379 LSB and stands in signoff/pending. Drawing it needs the following.

- array/draw_array.py: the unit cell on its side at a pitch of about 14.1 x 25.94 um, the left half's tracks in slots 0 to 7 and the right half's in slots 8 to 15 running to the trunk channel, and the AVSS planes joined across the channel.
- array/check_elements.py: the source now lies beside its cascode, not beneath it.
- The array_ground rows on the extraction with wire resistance, and array/element_pattern.csv rewritten from it.
- dac_bias's XMR1 to XMR8 and XMK1 and XMK2 at W 8.94 um and L 9.30 um, with the cascodes unchanged, and the bias bench's replicas with them.
- The bias rows at every corner, and the model bench on the extracted array against the figures above, with C_com within the 1.10 pF row.
