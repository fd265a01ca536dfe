# Drawn unit array

array/draw_array.py draws dac_array with gdstk from the map that array/gen_map.py writes. Every position of the 34 x 34 grid holds the same unit cell in the same orientation at a pitch of 7 um by 20.5 um: the 32 x 32 active elements and a ring of 132 dummies. The layout takes 302.7 um by 689.7 um with its trunks (208,772 um2). doc/dac_array.png shows it, drawn by array/plot_array.py.

![dac_array](../dac_array.png)

The same file holds a second top cell, dac_array_rc, with the same drawing. signoff/dac_array.toml extracts it with wire resistance for the ground bench, while the matching bench keeps the capacitance-only extraction of dac_array (note *Ground of the array*).

## Unit cell

The unit source and its cascode share one 5 um wide diffusion strip with the source device below the cascode. From the bottom, the strip holds the AVSS contacts, the VBN gate (L 5.2 um), a contacted inner node, the VCAS gate (L 0.5 um) and the drain contacts. A p+ tap strip runs under every cell. Both gates leave the diffusion on the right, where their poly contacts sit.

An active element connects its gates to the row rails through mcons. A dummy has no mcon on its gates, and local interconnect ties its gates, inner node and drain to AVSS, so the rails cross it without touching it. Every dummy terminal is then on AVSS, as in the schematic.

## Pitch

Routing, not matching, set the former pitch of 12 um by 26.5 um. Each column gap held an AVSS strap and two bias strap slots, used in only 2 of 35 gaps, and each row channel held 32 met2 tracks at 0.5 um.

- The width is now the unit cell's own: 6.5 um from the left end of the gates to the right end of their poly contacts, plus the poly spacing to the next cell. A gap holds only the AVSS via stacks, and the bias straps run outside the planes.
- The height is the element band (9.5 um from the tap to the drain contacts), a channel of 16 slots at 0.64 um and the shield rails above it. Each slot holds two tracks, one on met2 and one on met3.

The element, its neighbours in every direction and the dummy ring are as before, and only the spacing between cells has changed.

## Wiring

| net | layer | route |
|---|---|---|
| AVSS | met1 to met5 | a met1 rail over the source and tap contacts of each row, met2 and met3 rails along its lower edge, two via stacks to met4 in every column gap, and met4 and met5 planes over the whole array, joined by one via4 per element |
| VBN | met1, met3 | a 2 um rail over the VBN gates of each active row, fed from a met3 strap right of the planes |
| VCAS | met1, met3 | a 0.3 um rail over the VCAS gates of each active row, fed from a second strap right of the planes |
| S1 to S63, B3 to B0, BD | met1 to met4 | a met1 stub from each drain up to its slot, a met2 track for an odd column or a met3 track for an even one, and one met4 trunk per bus at the left edge |

Slot s of a row channel holds column 2s + 1 on met2 and column 2s + 2 on met3, half a slot higher. Each track runs left from its own column to the trunk of its bus, so no track crosses another on its layer and no router is needed. The stub of an even column lands at the height of its own met2 slot, which is free there because that slot's met2 track belongs to the column on its left and ends at it. A via stack then lifts the stub to its met3 track.

At the trunks, a met3 track reaches its trunk through one via3. A met2 track cannot rise through the met3 tracks on either side of it, so it drops on met1 into the row's element band, where nothing else is drawn left of the planes, and a via stack there lifts it to the trunk. Every port is labelled at the top of its trunk or strap, except AVSS (note *Ground of the array*).

No bias wiring crosses a bus track. The met2 AVSS rail runs just above the top met2 track of each channel, as before. The first drawing with met3 tracks had no met3 rail above the top met3 track, which then faced the next row's VBN gates and rail. The buses coupled 0.169 pF into VBN, against 0.011 pF on the former drawing, almost all of it from the column-32 elements (4.4 fF each) on that top track. A met3 AVSS rail above it brought the coupling down to 0.038 pF, about 0.6 fF per bus. The note *Bus coupling into the array bias* has the settle run that showed why this coupling matters.

The settle bench on this drawing (`signoff sim signoff/dac.toml settle --corner tt`, extracted array with capacitance only, the other blocks as schematics) keeps the VBN kick well inside its bound. Its settling time grew, and the cause has not been analysed yet.

| figure | last CI run, former drawing | this drawing |
|---|---|---|
| vbn_kick_uv (bound 20) | -5.4 | -7.35 |
| vcas_kick_mv (bound 2) | -0.07 | -0.071 |
| settle_ns (bound 8) | 0.70 | 0.96 |
| largest distance from the final level (LSB) | 1.00 | 1.06 |
| common_node_min_v | 0.871 | 0.869 |

## Results

The figures below come from `signoff run signoff/dac_array.toml -j 2` on this drawing, with dac_array extracted with capacitance only and dac_array_rc with wire resistance.

| item | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation in either cell |
| LVS | 2,312 devices and 71 ports match in either cell |
| unit_sigma, element B0 over 30 samples | 0.00437 (limit 0.010) |
| element_placement | 0 misplaced of 1,024 elements and 132 dummies |
| array_swap fault | caught, 2 misplaced |
| wiring capacitance of dac_array, all nets | 36.4 pF, against 47.8 pF |
| area | 208,772 um2, against 447,915 um2 |

Each net's capacitance below is the sum of every capacitor on it in the netlist that `signoff extract signoff/dac_array.toml` writes, before and after the change of pitch.

| net | 12 um by 26.5 um (pF) | 7 um by 20.5 um (pF) |
|---|---|---|
| S1 to S63 | 0.96 to 1.16, mean 1.07 | 0.70 to 0.98, mean 0.83 |
| B3 | 0.64 | 0.48 |
| B2 | 0.35 | 0.28 |
| B1 | 0.23 | 0.17 |
| B0 | 0.14 | 0.12 |
| BD | 0.13 | 0.11 |
| VBN | 5.72 | 3.67 |
| VCAS | 2.76 | 1.69 |

| coupling, summed over all 68 buses | 12 um by 26.5 um (pF) | 7 um by 20.5 um (pF) |
|---|---|---|
| buses to VBN | 0.011 | 0.038 |
| buses to VCAS | 0.396 | 0.404 |
| buses to AVSS | 10.84 | 9.79 |
| VBN to VCAS | 0.60 | 0.40 |

A bus's capacitance is mostly its tracks, about 0.12 fF/um on met2 and 0.20 fF/um on met3 by a fit over the 63 unary buses, and the rest is its trunk. The spread from S1 to S63 follows the trunk order: S63's trunk lies 56 um further left than S1's, and all 16 of its tracks are that much longer. We tried three other variants and kept none of them.

| variant | S1 to S63 mean | cost |
|---|---|---|
| trunks at 1.2 um pitch, 0.6 um wide, where 0.9 um and 0.4 um were kept | 4 % higher | 20 um wider |
| slots at 0.8 um | 6 % lower | 12.7 % taller |
| met4 plane cut back over the channels | 4.5 % lower | met4 no longer carries current to the pins |

## CPU time

Each step was timed with `/usr/bin/time` on this configuration, user and system time together. DRC, LVS and extraction now run on both cells.

| step | command | CPU (s) | peak memory (MB) |
|---|---|---|---|
| drawing | `python3 array/draw_array.py` | 1.0 | 41 |
| DRC, both decks | `signoff run signoff/dac_array.toml --only drc` | 51 | 590 |
| LVS | `signoff run signoff/dac_array.toml --only lvs` | 30 | 324 |
| extraction, dac_array with capacitance and dac_array_rc with wire resistance | `signoff run signoff/dac_array.toml --only pex` | 97 | 475 |
| element checker with its own Magic extraction | `python3 array/check_elements.py --map build/array/dac_array.map --gds build/array/dac_array.gds` | 1.8 | 118 |
| unit_sigma alone, 30 samples | `signoff sim signoff/dac_array.toml mismatch -j 1` | 445 | 2,242 per ngspice run |
| ground bench at the four corners, with the extractions it needs | `signoff sim signoff/dac_array.toml array_ground --corner tt,ss_cold,ss_hot,ff_hot -j 2` | 664 | 2,388 per ngspice run |
| every row | `signoff run signoff/dac_array.toml --only spec -j 2` | 1,112 | 2,388 per ngspice run |
| whole configuration with the fault | `signoff run signoff/dac_array.toml -j 2` | 1,124 | 2,388 per ngspice run |

The whole configuration took 713 s on the former drawing, and the ground bench adds most of the difference. Each of its runs spends about 16 s reading the netlist and 55 s in 13 or 14 Newton steps, and the extraction with wire resistance takes about 80 s.

## Element checker

LVS merges parallel devices and matches the array under any exchange of two elements, so array/check_elements.py checks the placement. It flattens and extracts the GDS with Magic, finds each device by the lower left corner of its gate, and sorts the devices onto the 34 x 34 grid. For every position it requires the following.

- An active element has its unit source beneath its cascode, the two in series through an inner node that reaches no other device, the gates on VBN and VCAS, the source on AVSS and the cascode drain on the bus that the map assigns.
- A dummy has every terminal on AVSS.

It prints elements_checked, dummies_checked and misplaced_elements, and it exits non-zero without a figure when it cannot decide: a missing or unreadable file, a line it does not know, a device count or grid that does not fit the map, or no Magic. As a sign-off bench it also compares the netlist that the sign-off simulates with the map, bus by bus, so its figure belongs to the circuit under test.

The planted fault signoff/faults/array_swap.patch makes the elements at row 5, column 9 and row 20, column 14 trade their tracks. LVS still matches on that layout, and the checker reports 2.
