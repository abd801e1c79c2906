*------------------------------------------------------------------------------
* pair_cc_min.spice  Common-centroid pair test cell, min size
*------------------------------------------------------------------------------

* The layout's dummy fingers, with gate, drain and source on S, are left out.
.subckt pair_cc_min DA DB GA GB S B VDD VSS
XA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=4
XB DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=4
.ends
