* pair_cc_min: schematic of the common-centroid pair test cell (size: min),
* written apart from its layout (layout/prim_cells.tcl). Two matched
* sky130_fd_pr__nfet_g5v0d10v5 devices A and B, 4 fingers each of
* W = 0.42 um, L = 0.5 um, sources common, body B the p-well that the guard
* ring taps; VDD ties the n-well ring, VSS the outer p-tap ring. The
* layout's dummy fingers (gate, drain and source on S) are not listed.
* Ports: DA DB GA GB S B VDD VSS. Units: um.
.subckt pair_cc_min DA DB GA GB S B VDD VSS
XA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=4
XB DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=4
.ends
