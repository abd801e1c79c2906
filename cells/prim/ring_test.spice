*------------------------------------------------------------------------------
* ring_test.spice  Deep n-well guard ring test cell, test size
*------------------------------------------------------------------------------

* probe finger in the ring's p-well
.subckt ring_test D G S B VDD VSS
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends
