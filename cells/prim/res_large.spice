*------------------------------------------------------------------------------
* res_large.spice  Resistor array test cell 16:2 units, large size
*------------------------------------------------------------------------------

* The dummy unit at each end of both rows has its heads tied to the
* substrate (VSS).
.subckt res_large A1 A2 B1 B2 VSS
XA1 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA2 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA3 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA4 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA5 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA6 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA7 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA8 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA9 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA10 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA11 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA12 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA13 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA14 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA15 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA16 A1 A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XB1 B1 B2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XB2 B1 B2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XD1 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XD2 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XD3 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XD4 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.63
.ends
