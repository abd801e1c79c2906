*------------------------------------------------------------------------------
* mim_large.spice  MIM array test cell, twelve large units
*------------------------------------------------------------------------------

.subckt mim_large A BOT VSS
XA1 A BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA2 A BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA3 A BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA4 A BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA5 A BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA6 A BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA7 A BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA8 A BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA9 A BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA10 A BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA11 A BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA12 A BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends
