*------------------------------------------------------------------------------
* mim_min.spice  MIM array test cell, min size
*------------------------------------------------------------------------------

.subckt mim_min A BOT VSS
XA1 A BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends
