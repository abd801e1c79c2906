*------------------------------------------------------------------------------
* mirror_test.spice  Mirror test cell 1:1, split sources, test size
*------------------------------------------------------------------------------

* The layout's dummy fingers, each on its diffusion's source net, are left out.
.subckt mirror_test G DO SR SO B VDD VSS
XR G G SR B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=8
XO DO G SO B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=8
.ends
