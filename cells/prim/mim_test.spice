*------------------------------------------------------------------------------
* mim_test.spice  MIM array test cell 4:2, test size
*------------------------------------------------------------------------------

* The ring of dummy units, each with its plates tied, is left out.
.subckt mim_test A B BOT VSS
XA1 A BOT sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XA2 A BOT sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XA3 A BOT sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XA4 A BOT sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XB1 B BOT sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XB2 B BOT sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends
