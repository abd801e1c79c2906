*------------------------------------------------------------------------------
* pair_cc_e2.spice  Common-centroid pair, gate contacts at both ends
*------------------------------------------------------------------------------

* The layout's dummy fingers, with gate, drain and source on S, are left out.
.subckt pair_cc_e2 DA DB GA GB S B VDD VSS
XA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
XB DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
.ends
