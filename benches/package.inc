* DUT AND SUPPLIES THROUGH THE PACKAGE
XDUT AVDD AVSS DVDD DVSS IREF CLKP CLKN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RST_N OUTP OUTN dac_top
VAVDD avdd_board 0 {vdd}
VDVDD dvdd_board 0 {dvdd}

* PACKAGE
* Bond wire and pin of each supply, 1 nH and 0.5 ohm, with no decoupling on the board side
LAVDD avdd_board avdd_bond 1n
RAVDD avdd_bond AVDD 0.5
LAVSS 0 avss_bond 1n
RAVSS avss_bond AVSS 0.5
LDVDD dvdd_board dvdd_bond 1n
RDVDD dvdd_bond DVDD 0.5
LDVSS 0 dvss_bond 1n
RDVSS dvss_bond DVSS 0.5

* REFERENCE CURRENT
* 1 Gohm keeps the source's own leakage under 1 nA, 0.1% of an LSB
IREF AVDD IREF 78.2u
RREF AVDD IREF 1G
CREF AVDD IREF 1p

* CLOCK
* 0.8 Vpp differential about 0.9 V through 50 ohm, rising crossings at 5 ns + n x 10 ns
VCP clkp_drive 0 PULSE(0.7 1.1 4.95n 100p 100p 4.9n 10n)
VCN clkn_drive 0 PULSE(1.1 0.7 4.95n 100p 100p 4.9n 10n)
RCP clkp_drive CLKP 50
RCN clkn_drive CLKN 50
