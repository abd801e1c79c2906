*------------------------------------------------------------------------------
* quad_min.spice  Gilbert quad test cell, min size
*------------------------------------------------------------------------------

* The layout's dummy fingers, each on its tail net, are left out.
.subckt quad_min TA TB LP LN OP ON B VDD VSS
XQ1 OP LP TA B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=8
XQ2 ON LN TA B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=8
XQ3 ON LP TB B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=8
XQ4 OP LN TB B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=8
.ends
