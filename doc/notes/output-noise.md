# Output current noise

The output noise of the DAC is the current noise of its 1024 unit sources, their cascodes and the bias that feeds them all, steered to OUTP or OUTN. No row limits it, because the architecture sets no noise figure, but a transmit DAC's datasheet states its density. We estimate it with a small-signal .noise analysis of the DC state, since ngspice's transient analysis simulates no device noise at all: the tone and settle benches are noiseless, and no deck of the project adds transient noise sources.

## Bench

benches/noise.sp holds the core of the model bench (dac_bias, the extracted array with capacitance only, the 68 switches and dac_load) with every switch gate tied to a fixed level (benches/noise_gates.inc, written by scripts/gen_top.py). Code 512 puts sources 1 to 32 on OUTP and the rest with the binary bits on OUTN. Code 1023 puts every source on OUTP, and the dummy stays on AVDD as always. The currents of the ammeters under OUTP and OUTN are copied by two 1 V/A current-controlled sources, and the .noise output is their difference, so it reads the differential output current noise in A/sqrt(Hz). The analysis runs at 1 MHz and 10 MHz for each code (one point per decade).

The deck runs with Sparse 1.3. ngspice stops a .noise analysis under KLU with "Noise simulation is not (yet) supported with 'option KLU'" (diagnostic copy of the tt deck).

Because the noise of the load resistors barely enters the current through the ammeters, the bench also runs a .noise analysis on one kit poly resistor of the dac_load size (sky130_fd_pr__res_generic_po, W 20 um, L 20.6 um) fed by an ideal current source. benches/post/noise.py holds its voltage noise to sqrt(4kTR) within 2 %, with R and the temperature taken from the operating point, so a kit resistor that made no noise in ngspice would fail the run. At tt it reads 0.908 nV/sqrt(Hz) for 49.8 ohm, a ratio of 1.000 to 4kTR, which is 18.2 pA/sqrt(Hz) of current noise (4kT/R). The ratio is 1.000 at all four corners.

## Results

Runs `signoff sim signoff/dac.toml noise --corner tt` and `signoff sim signoff/dac.toml noise --corner ss_cold,ss_hot,ff_hot -j 1` (schematic of bias, switches and loads, extracted array). Densities of I(OUTP) - I(OUTN) in pA/sqrt(Hz):

| corner | code 512, 1 MHz | code 512, 10 MHz | code 1023, 1 MHz | code 1023, 10 MHz |
|---|---|---|---|---|
| tt | 52.3 | 47.9 | 188.7 | 50.6 |
| ss_cold | 51.3 | 45.5 | 212.8 | 49.2 |
| ss_hot | 53.6 | 49.9 | 174.5 | 52.1 |
| ff_hot | 53.7 | 50.2 | 176.2 | 52.4 |

At mid-scale the density is 46 to 54 pA/sqrt(Hz) and nearly flat, the thermal noise of the unit sources and their cascodes, which is uncorrelated from element to element. At code 1023 the density at 1 MHz is 3.3 to 4.2 times higher. That excess is the noise of VBN and VCAS, which every source shares. At mid-scale half the sources carry it to each output and it cancels in the difference; at full scale it all reaches OUTP. A diagnostic copy of the tt deck with 1 uF from VBN and from VCAS to ground confirmed it: code 1023 fell to 52.3 pA/sqrt(Hz) at 1 MHz and 47.9 at 10 MHz, the mid-scale figures, while code 512 did not move. The bias decoupling (about 88 pF on VBN and 440 pF on VCAS) filters the shared part, so at 10 MHz the two codes lie within 3 pA/sqrt(Hz).

For scale, 50 pA/sqrt(Hz) against a full-scale sine of 3.54 mA rms is -157 dBc/Hz, and over the 50 MHz Nyquist band it is 80 dB below the sine, 18 dB under the quantization noise of 10 bits. The shared bias noise is worst for signals that sit near either end of the code range for long, and at low frequency.

## Cost

The bench runs at all four corners in CI and prints its figures with no row. One corner takes 45 to 60 CPU seconds, most of it reading the deck, with 3 to 5 seconds of analysis, and peaks at 2.25 GB.
