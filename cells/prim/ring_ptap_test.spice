* ring_ptap_test: schematic of the plain p-tap guard ring test cell (the
* ring without deep n-well, as around resistor and MIM arrays), written
* apart from its layout (layout/prim_cells.tcl): a p-tap ring (B) around a
* probe device, one sky130_fd_pr__nfet_g5v0d10v5 finger (W 0.42 um,
* L 0.5 um) whose body is the substrate that the ring taps.
* Ports: D G S B. Units: um.
.subckt ring_ptap_test D G S B
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends
