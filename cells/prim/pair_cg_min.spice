*------------------------------------------------------------------------------
* pair_cg_min.spice  Common-gate pair test cell, min size
*------------------------------------------------------------------------------

* The layout's dummy fingers, each on its diffusion's source net, are left out.
.subckt pair_cg_min DA DB G SA SB B VDD VSS
XA DA G SA B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=4
XB DB G SB B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=4
.ends
