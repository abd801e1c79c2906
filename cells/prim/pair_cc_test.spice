* pair_cc_test: schematic of the common-centroid pair test cell (size: test),
* written apart from its layout (layout/prim_cells.tcl). Two matched
* sky130_fd_pr__nfet_g5v0d10v5 devices A and B, 16 fingers each of
* W = 7.5 um, L = 0.5 um, sources common, body B the p-well that the guard
* ring taps; VDD ties the n-well ring, VSS the outer p-tap ring. The
* layout's dummy fingers (gate, drain and source on S) are not listed.
* Ports: DA DB GA GB S B VDD VSS. Units: um.
.subckt pair_cc_test DA DB GA GB S B VDD VSS
XA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
XB DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
.ends
