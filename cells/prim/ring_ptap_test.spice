*------------------------------------------------------------------------------
* ring_ptap_test.spice  Plain p-tap guard ring test cell
*------------------------------------------------------------------------------

* probe finger on the ring's substrate
.subckt ring_ptap_test D G S B
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends
