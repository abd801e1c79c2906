*------------------------------------------------------------------------------
* ring_large.spice  Deep n-well guard ring test cell, large size
*------------------------------------------------------------------------------

* probe finger in the ring's p-well
.subckt ring_large D G S B VDD VSS
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends
