# Settle run with RST_N high at the operating point

The settle bench must refuse a run in which RST_N is released at time zero, because the 67 latches and the logic then have no defined state at the operating point. We keep this run as a case (tests/cases/settle_reset_at_zero.inc, written by benches/stimulus.py) and run it with `make reset-case`, outside CI.

## What we saw

The first run of the case at tt (`signoff sim benches/cases.toml settle_reset_at_zero --corner tt`, schematic) was not refused. ngspice reported "Starting dynamic gmin stepping" and "Dynamic gmin stepping completed", with no fall-back to a transient operating point. Gmin stepping had settled every latch into one state, with every gate pair steered to OUTP (V(OUTP) = 1.302 V at time zero). The data then overwrote that state before the first judged sample, so the bench printed figures equal to those of the reset run:

| figure | RST_N high at time zero | reset run |
|---|---|---|
| settle_ns | 1.305 | 1.31 |
| gate_cross_spread_ps | 56.0 | 56 |
| common_node_min_v | 0.8386 | 0.839 |
| vbn_kick_uv | 0.010 | -7.5 |
| vcas_kick_mv | 0.00008 | -0.31 |

The two guards of the bench, the log check for a transient operating point and the bias kick at the first judged sample, both passed. The state that gmin stepping picked is a property of the solver, not of the circuit, so another corner, step or netlist order could pick a state with gate pairs half on and a real kick.

## Fix

The transient benches now save V(RST_N), and the post scripts refuse a run in which RST_N is above DVDD/2 at time zero or still below it when the first word reaches the switches (benches/post/measure.py, `check_reset`, with tests in tests/test_post.py). The second run of the case at tt failed as it should, with "RST_N is high at the operating point, so no latch state is defined". It took 194 s of CPU and peaked at 6.05 GB.
