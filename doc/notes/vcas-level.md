# VCAS sits high

The first DC run of the mismatch bench at tt gave VCAS = 1.60 V, where about 1.0 V was planned.

- Cause: the VCAS diode (W 0.5 um, L 4 um) was sized by hand for a VGS near 1.0 V at 19.6 uA, but at that current density a narrow long device needs a far larger overdrive.
- Effect: the unit source has ample drain voltage, but the cascode source sits near 1.0 V, which pushes the common node of the switches close to its upper bound and leaves the switch and cascode less headroom at ss_hot.
- Fix: resize the diode from the gm/ID table for VGS(cascode) + 0.42 V and rerun the mismatch bench. Open, listed in signoff/pending as vcas_level.
