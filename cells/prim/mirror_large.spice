*------------------------------------------------------------------------------
* mirror_large.spice  Mirror test cell 1:1, split sources, large size
*------------------------------------------------------------------------------

* The layout's dummy fingers, each on its diffusion's source net, are left out.
.subckt mirror_large G DO SR SO B VDD VSS
XR G G SR B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=48
XO DO G SO B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=48
.ends
