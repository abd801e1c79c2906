*------------------------------------------------------------------------------
* mim_pair_test.spice  LO coupling pair, two mirrored MIM arrays
*------------------------------------------------------------------------------

.subckt mim_pair_test A1 BOT1 A2 BOT2 VSS
XA1 A1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA2 A1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA3 A1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XB1 A2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XB2 A2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XB3 A2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends
