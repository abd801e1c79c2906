*------------------------------------------------------------------------------
* quad_e2.spice  Gilbert quad, gate contacts at both ends
*------------------------------------------------------------------------------

* The layout's dummy fingers, each on its tail net, are left out.
.subckt quad_e2 TA TB LP LN OP ON B VDD VSS
XQ1 OP LP TA B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
XQ2 ON LN TA B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
XQ3 ON LP TB B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
XQ4 OP LN TB B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
.ends
