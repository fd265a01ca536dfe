# Bus coupling into the array bias

Once signoff/dac.toml simulated the extracted array, `signoff sim signoff/dac.toml settle --corner tt` refused its run with "VBN kick -98.557 uV exceeds 20 uV". The same bench on the schematic gives -7.48 uV. The bound is the 0.1 LSB of the architecture's bias kick budget, and VBN recovers only over about 0.5 us, so the kick is a real current error of about 0.6 LSB at full scale.

## Cause

The kick is quasi-static. When the code falls from the reset code 512 to 0, the bus nets on the switch sources (S1 to S63, B3 to B0) follow the falling output by about -18 mV, and VBN and VCAS follow the buses through wiring capacitance. They return when the buses return.

In the first drawing every column gap carried a met3 strap for VBN and one for VCAS, and each strap crossed every met2 bus track of every row channel. Summed over all buses, the extraction gave 0.89 pF from the buses into VBN and 1.47 pF into VCAS. A smaller part came from the top track of each channel, which had no neighbouring track above it and faced the VBN gates and rail of the next row up.

## Fix

- VBN and VCAS are now strapped only in the two gaps right of the last active column. Bus tracks run left to the trunks, so no track reaches these gaps. Every other gap keeps only its AVSS strap.
- The VBN and VCAS row rails start at the first active column and carry the bias across the row from the right-hand straps.
- A met2 AVSS rail now runs along every row, just above the top track of the channel below, and shields that track from the next row's VBN wiring. It also replaces the short met2 pieces that tied the gap straps to the met1 AVSS rails.

Because these rails have no DC current, the longer feed costs nothing at DC. The 0.3 um VCAS rail has about 170 ohm end to end, which the extraction leaves out because it is capacitance only.

## Results

Couplings are summed over all 68 bus nets from the netlist that `signoff extract signoff/dac_array.toml` writes.

| coupling (pF) | gap straps | right-hand straps | right-hand straps and met2 shield |
|---|---|---|---|
| buses to VBN | 0.891 | 0.063 | 0.011 |
| buses to VCAS | 1.474 | 0.396 | 0.396 |
| buses to AVSS | 9.87 | 10.36 | 10.84 |
| VBN to VCAS | 3.76 | 0.60 | 0.60 |
| VBN to AVSS | 10.2 | 4.71 | 4.87 |

What remains into VCAS is 0.38 fF per element, the same in every element (B0, with one element, has 0.38 fF), so it comes from the unit cell and not from the routing.

The settle bench ran at tt with the extracted array and every other block as its schematic (`signoff sim signoff/dac.toml settle --corner tt --out build/bias/settle`). The refused run with the gap straps printed no figures. On the schematic the bench gives VBN -7.48 uV, VCAS -0.310 mV and 0.856 ns of settling.

| figure | right-hand straps | right-hand straps and met2 shield |
|---|---|---|
| vbn_kick_uv (bound 20) | -16.069 | -11.269 |
| vcas_kick_mv (bound 2) | -0.394 | -0.394 |
| settle_ns | 0.699 | 0.699 |
| common_node_min_v | 0.871 | 0.871 |
| gate_cross_spread_ps | 12.4 | 12.4 |
| lsb_mv | 0.973 | 0.973 |

S32 falls by the same amount in the refused run and the final one, so the buses move as before and only their coupling into the bias has changed. The final run took 236 s of CPU and peaked at 6.4 GB. The other corners have not been run on this layout yet.
