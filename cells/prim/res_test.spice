*------------------------------------------------------------------------------
* res_test.spice  Resistor array test cell 4:2 units, test size
*------------------------------------------------------------------------------

* The dummy unit at each end has its heads tied to the substrate (VSS).
.subckt res_test A1 A2 B1 B2 VSS
XA1 A1 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
XA2 A1 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
XA3 A1 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
XA4 A1 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
XB1 B1 B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
XB2 B1 B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
.ends
