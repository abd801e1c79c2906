*------------------------------------------------------------------------------
* pair_cg_large.spice  Common-gate pair at the block's M3 and M2C size
*------------------------------------------------------------------------------

* The layout's dummy fingers, each on its diffusion's source net, are left out.
.subckt pair_cg_large DA DB G SA SB B VDD VSS
XA DA G SA B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
XB DB G SB B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
.ends
