* CLOCK
* 0.8 Vpp differential about 0.9 V through 50 ohm, rising crossings at 5 ns + n x 10 ns
VDVDD DVDD 0 {dvdd}
VCP clkp_drive 0 PULSE(0.7 1.1 4.95n 100p 100p 4.9n 10n)
VCN clkn_drive 0 PULSE(1.1 0.7 4.95n 100p 100p 4.9n 10n)
RCP clkp_drive CLKP 50
RCN clkn_drive CLKN 50
XCLK CLKP CLKN VBT CK CKB AVDD 0 dac_clkbuf
* the other 66 latch clock pins and the CK route estimate, the flop clock pins and the CKB route estimate
CCK CK 0 557f
CCKB CKB 0 287f

* RESET AND DATA
* RST_N forces the driver outputs but not the storage, so it is released only after the first sampling edge
* has loaded the latch with the reset level of D, as in the product
VRST rst_drive 0 PWL(0 0 7.5n 0 7.6n {dvdd})
RRST rst_drive RST_N 100
* D comes from a kit inverter. It falls for the sampling edge at 15 ns and rises for the one at 25 ns
VD d_drive 0 PWL(0 0 10.5n 0 10.6n {dvdd} 20.5n {dvdd} 20.6n 0)
XDRIVE d_drive 0 0 DVDD DVDD D sky130_fd_sc_hd__clkinv_1

* STEPPED SOURCE
* Wired as a unary latch of group a, which RST_N sets (GP high, mid-scale)
XL32 D CK RST_N AVDD GP32 GN32 AVDD 0 dac_latch
