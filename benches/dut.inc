* DUT AND SUPPLIES
XDUT AVDD 0 DVDD 0 IREF CLKP CLKN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RST_N OUTP OUTN dac_top
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* REFERENCE CURRENT
* 1 Gohm keeps the source's own leakage under 1 nA, 0.1% of an LSB
.param iref=78.2u
IREF AVDD IREF {iref}
RREF AVDD IREF 1G
CREF AVDD IREF 1p

* CLOCK
* 0.8 Vpp differential about 0.9 V through 50 ohm, rising crossings at 5 ns + n x 10 ns
VCP clkp_drive 0 PULSE(0.7 1.1 4.95n 100p 100p 4.9n 10n)
VCN clkn_drive 0 PULSE(1.1 0.7 4.95n 100p 100p 4.9n 10n)
RCP clkp_drive CLKP 50
RCN clkn_drive CLKN 50
