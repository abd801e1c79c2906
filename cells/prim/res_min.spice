*------------------------------------------------------------------------------
* res_min.spice  Resistor array test cell 1:2 units, min size
*------------------------------------------------------------------------------

* The dummy unit at each end has its heads tied to the substrate (VSS).
.subckt res_min A1 A2 B1 B2 VSS
XA1 A1 A2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.51
XB1 B1 B2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.51
XB2 B1 B2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.51
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.51
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.51
.ends
