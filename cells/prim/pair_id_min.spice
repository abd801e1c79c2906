*------------------------------------------------------------------------------
* pair_id_min.spice  Interdigitated pair test cell, min size
*------------------------------------------------------------------------------

* The layout's dummy fingers, with gate, drain and source on S, are left out.
.subckt pair_id_min DA DB GA GB S B VDD VSS
XA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=2
XB DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=2
.ends
