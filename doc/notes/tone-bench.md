# Full-scale tone through the whole circuit

The tone bench (benches/tone.sp) drives the whole circuit, with the extracted array and the logic as kit cells, with a coherent full-scale tone of 7 cycles in 64 samples at 100 MS/s (10.9375 MHz). The codes are round(511.5 + 511.5 sin(2 pi 7 n / 64 + 0.03)), clipped to 0 and 1023, and the model's tone uses the same 64 words. After the usual two reset periods, the last 8 codes of the record are played as a pre-roll, so the output enters the record in its periodic state. The run stops at 765.5 ns.

SFDR is taken the way a spectrum analyser below half the sample rate sees it, from each clock period's integral of V(OUTN) - V(OUTP) (benches/post/tone.py). Each window runs from one rising crossing of CLKP - CLKN to the next, and the integral is trapezoidal over ngspice's own time points with interpolated end points. The harmonics are folded into the first Nyquist zone (HD2 in bin 14, HD3 in bin 21, HD5 in bin 29), and SFDR is set by the largest bin other than DC and the fundamental. For comparison the script prints the same figures from the settled samples (9.5 ns after each edge) and from the ideal codes. It refuses a run whose RST_N is high at the operating point, a tone that is not in the codes' bin, and a fundamental whose phase is reversed against the codes (outputs swapped).

## Results at tt

Run `signoff sim signoff/dac.toml tone --corner tt --out build/run_tone_tt` (transistors, extracted array):

| figure | period integrals | settled samples | ideal codes |
|---|---|---|---|
| SFDR (dBc) | 51.23 | 72.74 | 72.76 |
| HD2 (dBc) | -90.8 | -141.8 | exactly zero |
| HD3 (dBc) | -51.23 | -77.76 | -77.31 |
| HD5 (dBc) | -72.58 | -74.20 | -74.20 |
| largest spur | bin 21 (HD3) | bin 9 | bin 9 |

The fundamental of the period means is 488 mV, and it lags the ideal codes by 3 degrees (about 0.8 ns, the latch delay and the output pole). The settled samples read the same spectrum as the ideal codes within 0.5 dB, so everything above the codes' own quantization spurs is an error of charge that only the integrals see. HD3 dominates and HD2 is 40 dB lower, as expected from the common-node charge, which goes as x |x'| (design review D3). The run took 21.5 CPU minutes (6,106 accepted and 1,092 rejected time points) and peaked at 6.35 GB by ngspice's own count (6.49 GB resident set by `/usr/bin/time -v`).

The sfdr_tone row (at least 60 dBc, tt in CI) is missed by 8.8 dB. The output stage must change to meet it; this bench only measures it.

## Other corners

`make tone-corners` runs ss_cold and ff_hot one at a time, outside CI (`signoff sim signoff/dac.toml tone --corner ss_cold,ff_hot -j 1 --out build/tone_corners`, transistors, extracted array):

| corner | SFDR (dBc) | HD2 (dBc) | HD3 (dBc) | HD5 (dBc) | settled SFDR (dBc) | fundamental (mV) | CPU (min) | ngspice peak (GB) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 53.94 | -83.5 | -53.94 | -75.3 | 72.72 | 528 | 22.0 | 6.35 |
| tt | 51.23 | -90.8 | -51.23 | -72.6 | 72.74 | 488 | 21.5 | 6.35 |
| ff_hot | 48.31 | -89.2 | -48.31 | -68.1 | 72.74 | 450 | 18.4 | 6.35 |

HD3 sets SFDR at every corner and grows from ss_cold to ff_hot, so ff_hot is the worst corner of the three. The settled samples stay within 0.05 dB of the ideal codes everywhere. These figures agree with the review's own runs (51.4 dBc at tt and 48.4 dBc at ff_hot) within 0.2 dB.

## Supplies through the package

`make tone-supplies` runs the tone at tt with 1 nH and 0.5 ohm in series with each of AVDD, AVSS, DVDD and DVSS and no decoupling on the board side (benches/package.inc), on the full 765.5 ns record. Run `signoff sim benches/supplies.toml tone_supplies --corner tt --out build/tone_supplies/run` (transistors, extracted array, logic under d_cosim, this tree):

| figure | ideal supplies (CI) | through the package |
|---|---|---|
| SFDR, period integrals (dBc) | 66.4 | 70.80 |
| HD3 (dBc) | -66.4 | -70.80 |
| HD2 (dBc) | -82.2 | -78.97 |
| HD5 (dBc) | -87.7 | -81.64 |
| largest spur | bin 21 (HD3) | bin 21 (HD3) |
| SFDR from the settled samples (dBc) | 72.8 | 72.44 |
| fundamental (mV) | | 488.8 |

The ideal-supply column is the CI run that the README records. The package leaves the 60 dBc row met with 10.8 dB to spare. HD3 is 4.4 dB lower through the package and HD2 and HD5 3 to 6 dB higher, all still well below the limit. We have not analysed why HD3 falls. The settled samples agree with the ideal supplies within 0.4 dB, so the package adds no static error.

The supply inductors ring at every clock edge, so the run needs 21,848 accepted and 8,600 rejected time points, against 6,210 and 949 with ideal supplies. It took 70.6 CPU minutes and peaked at 5.34 GB, so it stays outside CI. Two earlier runs on the tree before the logic ran under d_cosim were stopped after 40 and 36 CPU minutes to leave memory for other runs.
