*------------------------------------------------------------------------------
* ring_min.spice  Deep n-well guard ring test cell, min size
*------------------------------------------------------------------------------

* probe finger in the ring's p-well
.subckt ring_min D G S B VDD VSS
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends
