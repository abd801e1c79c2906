*------------------------------------------------------------------------------
* pair_cg_rep.spice  Common-gate pair with the block's replica M3R
*------------------------------------------------------------------------------

* The layout's dummy fingers, each on its diffusion's source net, are left out.
.subckt pair_cg_rep DA DB G SA SB RS B VDD VSS
XA DA G SA B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
XB DB G SB B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
XR G G RS B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=2
.ends
