*------------------------------------------------------------------------------
* mirror_min.spice  Mirror test cell 1:2, min size
*------------------------------------------------------------------------------

* The layout's dummy fingers, with gate, drain and source on S, are left out.
.subckt mirror_min G DO S B VDD VSS
XR G G S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=2
XO DO G S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=4
.ends
