# Latch state at reset release

RST_N forces the driver outputs of dac_latch through its OAI gates, but it does not write the master or the slave. The storage takes the reset level of D at the first CK rising edge while RST_N is low, because the logic holds R2 at mid-scale in reset.

## What we saw

The first step deck of the model bench released RST_N at 2.5 ns, before the first CK edge at 5 ns. At tt the latch kept its reset level, but at ss, 85 C, with the VCAS diode drawn 0.5 um long (the first candidate for the cascode-bias fault), GN rose 0.3 ns after the release with D still at the reset level. The operating point had left the slave in the other state, and the release handed the outputs back to it. Which state the operating point picks depends on details far from the latch (here VCAS), so a bench that releases RST_N before a clock edge can start with a wrong switch state.

## Fix

The step deck now releases RST_N at 7.5 ns, after the first sampling edge has loaded the storage, as the crossing, settle, staircase and whole benches already did. The datasheet asks for RST_N to stay low for at least one CK rising edge with the clock running. The latch itself was left as it is, since the logic's reset and the running clock give the storage its level in every use of the part.
