# Design review findings

Each finding of the architecture review, the test or run that covers it, and its state in the current tree.

| finding | severity | fix | test or run | state |
|---|---|---|---|---|
| 1. Gradient scale from row-major sequential switching | serious | sequential order along each seed's own gradient axis | model bench, gradient-only 99th percentile | pending, comes with the model |
| 2. Reversed latch crossing cannot fail the settle row | serious | settle.common_node_min_v with a project goal | settle bench and the latch-crossing fault | pending, settle deck written and not run |
| 3. Ideal line and leaky reference | serious | endpoint line, 1 Gohm and 1 pF reference, R_L sized at 27 C | post-script tests (gain plus offset gives zero, known bow) | post-script tests pass, benches not run |
| 4. Latches with no reset | serious | RST_N sets or clears every latch and the logic to mid-scale | kick and fallback checks of every transient post script | checks written and tested on synthetic data, benches not run |
| 5. Headroom worst at ss_hot | serious | fourth corner ss_hot | staircase and settle rows at ss_hot | pending, decks not run |
| 6. Smaller findings (VBT leg, equal gate load, logic window, model cost, CI time) | minor | VBT leg in dac_bias, 17-unit gate pad in dac_switch | settle gate crossing spread, flow, CI time | VBT leg and pad built, runs pending |
| B1. 20 uV bound on VCAS | serious | VCAS bound 2 mV, VBN 20 uV | kick check in the post scripts | checks written, benches not run |
| B2. ss_hot stack with gm/ID 5 | serious | unit source near gm/ID 6, 26 um2 | mismatch bench, settle at ss_hot | unit source at W 5 um, L 5.2 um; VCAS level open (see doc/notes) |
| B3. Fault reruns cost | minor | counted in the CI time | CPU time per bench | mismatch bench 136 s for 30 samples at tt, others not run |
