*------------------------------------------------------------------------------
* pair_id_large.spice  Interdigitated pair test cell, large size
*------------------------------------------------------------------------------

* The layout's dummy fingers, with gate, drain and source on S, are left out.
.subckt pair_id_large DA DB GA GB S B VDD VSS
XA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=48
XB DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=48
.ends
