* ring_min: schematic of the guard ring test cell (size: min), written apart
* from its layout (layout/prim_cells.tcl): an inner p-tap ring (B) around a
* probe device, a deep n-well closed by an n-well ring (VDD), an outer p-tap
* ring (VSS). The probe device is one sky130_fd_pr__nfet_g5v0d10v5 finger
* (W 0.42 um, L 0.5 um) whose body is the p-well that the ring taps.
* Ports: D G S B VDD VSS. Units: um.
.subckt ring_min D G S B VDD VSS
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends
