# Drawn unit array

array/draw_array.py draws dac_array with gdstk from the map that array/gen_map.py writes. Every position of the 34 x 34 grid holds the same unit cell in the same orientation at a pitch of 12 um by 26.5 um: the 32 x 32 active elements and a ring of 132 dummies. The layout takes 496 um by 903 um with its trunks (447,915 um2). doc/dac_array.png shows it, drawn by array/plot_array.py.

![dac_array](../dac_array.png)

## Unit cell

The unit source and its cascode share one 5 um wide diffusion strip with the source device below the cascode. From the bottom, the strip holds the AVSS contacts, the VBN gate (L 5.2 um), a contacted inner node, the VCAS gate (L 0.5 um) and the drain contacts. A p+ tap strip runs under every cell. Both gates leave the diffusion on the right, where their poly contacts sit.

An active element connects its gates to the row rails through mcons. A dummy has no mcon on its gates, and local interconnect ties its gates, inner node and drain to AVSS, so the rails cross it without touching it. Every dummy terminal is then on AVSS, as in the schematic.

## Wiring

| net | layer | route |
|---|---|---|
| AVSS | met1, met2, met3, met4 | a met1 rail over the source and tap contacts of each row, a 1.8 um met2 rail along its lower edge, a 2 um strap in every column gap, and a plane over the whole array |
| VBN | met1, met3 | a 2 um rail over the VBN gates of each active row, fed from straps in the two gaps right of the last active column |
| VCAS | met1, met3 | a 0.3 um rail over the VCAS gates of each active row, fed from straps in the same two gaps |
| S1 to S63, B3 to B0, BD | met1, met2, met3 | a met1 stub from each drain up into the channel above its row, one met2 track per column in that channel, and one met3 trunk per bus at the left edge |

Track c of a row channel serves the element in column c and runs left to the trunk of that element's bus, so no track crosses another and no router is needed. The stubs of lower columns end below the tracks of higher ones. Every port is labelled on met3 at the top end of its trunk or strap, VBN and VCAS on the outer right-hand straps.

No bias wiring crosses a bus track. Every gap left of the last active column is crossed by the tracks of the columns to its right, so those gaps carry AVSS only, and VBN and VCAS reach their rails from the right-hand edge. The met2 AVSS rail runs just above the top track of each channel, which would otherwise face the next row's VBN gates and rail. The note *Bus coupling into the array bias* gives the settle run that showed the coupling and the bench figures before and after.

## Results

The figures below come from `signoff run signoff/dac_array.toml -j 2` on the extracted layout (Magic, capacitance only) at tt, which signed the configuration off with the bias fed from the right-hand edge.

| item | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 2,312 devices and 71 ports match |
| unit_sigma, 30 samples | 0.00415 (limit 0.010) |
| element_placement | 0 misplaced of 1,024 elements and 132 dummies |
| array_swap fault | caught, 2 misplaced |
| wiring capacitance, all nets | 47.8 pF |

The schematic gives unit_sigma = 0.00526 on the same 30 seeds (`signoff sim signoff/dac_array.toml mismatch --corner tt --schematic`). Extraction renumbers and reorders the devices, so a sample most likely draws different mismatch values at each position, and 30 samples leave about 13% of statistical spread on a sigma. After the bias decoupling grew (note "VBN kick after a code step"), the clean-clone CI run gave 0.00471 with the same seeds, most likely because the added devices change which draw each element receives.

The extracted buses carry more wiring than the estimates that the schematic held before the array was drawn, mostly coupling between neighbouring tracks and trunks.

| net | extracted (pF) | with bias straps in every gap (pF) | former estimate (pF) |
|---|---|---|---|
| S1 to S63 | 0.96 to 1.16 | 0.98 to 1.18 | 0.38 |
| B3 | 0.64 | 0.65 | 0.22 |
| B2 | 0.35 | 0.36 | 0.14 |
| B1 | 0.23 | 0.23 | 0.10 |
| B0, BD | 0.14, 0.13 | 0.14 | 0.08 |
| VBN | 5.72 | 15.1 | 1.5 |
| VCAS | 2.76 | 11.5 | 1.5 |

The couplings between the buses and the bias lines are summed over all 68 buses from `signoff extract signoff/dac_array.toml`.

| coupling | extracted (pF) | with bias straps in every gap (pF) |
|---|---|---|
| buses to VBN | 0.011 | 0.891 |
| buses to VCAS | 0.396 | 1.474 |
| buses to AVSS | 10.84 | 9.87 |
| VBN to VCAS | 0.60 | 3.76 |

Widening the track pitch from 0.5 um to 0.8 um cut S63 only from 1.18 pF to 1.00 pF for a 36% taller array, so we kept 0.5 um.

## CPU time

Each step was timed with `/usr/bin/time -v` on this configuration, with the other steps' results absent unless stated. The whole configuration was timed on the current layout, and the other steps on the layout with bias straps in every gap.

| step | command | CPU (s) | peak memory (MB) |
|---|---|---|---|
| drawing | `python3 array/draw_array.py` | 0.3 | 36 |
| DRC, both decks | `signoff run signoff/dac_array.toml --only drc` | 35 | 531 |
| LVS | `signoff run signoff/dac_array.toml --only lvs` | 20 | 215 |
| extraction | `signoff run signoff/dac_array.toml --only pex` | 19 | 168 |
| element checker with its own Magic extraction | `python3 array/check_elements.py --map build/array/dac_array.map --gds build/array/dac_array.gds` | 2 | 116 |
| unit_sigma and element_placement | `signoff run signoff/dac_array.toml --only spec -j 2` | 690 | 2,135 per ngspice run |
| whole configuration with the fault | `signoff run signoff/dac_array.toml -j 2` | 713 | 2,135 per ngspice run |

The mismatch samples dominate. Each takes 18 to 20 s of CPU, on the schematic and on the extracted array alike, and ngspice spends most of it expanding and parsing the kit's MOS instances. The fault adds about 20 s, one Magic extraction of the patched layout and one run of the checker.

## Element checker

LVS merges parallel devices and matches the array under any exchange of two elements, so array/check_elements.py checks the placement. It flattens and extracts the GDS with Magic, finds each device by the lower left corner of its gate, and sorts the devices onto the 34 x 34 grid. For every position it requires the following.

- An active element has its unit source beneath its cascode, the two in series through an inner node that reaches no other device, the gates on VBN and VCAS, the source on AVSS and the cascode drain on the bus that the map assigns.
- A dummy has every terminal on AVSS.

It prints elements_checked, dummies_checked and misplaced_elements, and it exits non-zero without a figure when it cannot decide: a missing or unreadable file, a line it does not know, a device count or grid that does not fit the map, or no Magic. As a sign-off bench it also compares the netlist that the sign-off simulates with the map, bus by bus, so its figure belongs to the circuit under test.

The planted fault signoff/faults/array_swap.patch makes the elements at row 5, column 9 and row 20, column 14 trade their tracks. LVS still matches on that layout, and the checker reports 2.
