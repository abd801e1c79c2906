*------------------------------------------------------------------------------
* res_series_test.spice  Resistor array test cell 1:1, two units in series
*------------------------------------------------------------------------------

* Each resistor is two units in series, in the order A B B A. The dummy
* unit at each end has its heads tied to the substrate (VSS).
.subckt res_series_test A1 A2 B1 B2 VSS
XA1 A1 AM VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.59
XA2 AM A2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.59
XB1 B1 BM VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.59
XB2 BM B2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.59
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.59
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.59
.ends
