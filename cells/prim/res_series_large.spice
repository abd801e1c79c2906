*------------------------------------------------------------------------------
* res_series_large.spice  Resistor array test cell 7:5, two units in series
*------------------------------------------------------------------------------

* Each resistor is chains in parallel, each chain two units in series.
* The dummy unit at each end has its heads tied to the substrate (VSS).
.subckt res_series_large A1 A2 B1 B2 VSS
XA1_1 A1 A_1_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XA1_2 A_1_1 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XA2_1 A1 A_2_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XA2_2 A_2_1 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XA3_1 A1 A_3_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XA3_2 A_3_1 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XA4_1 A1 A_4_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XA4_2 A_4_1 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XA5_1 A1 A_5_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XA5_2 A_5_1 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XA6_1 A1 A_6_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XA6_2 A_6_1 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XA7_1 A1 A_7_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XA7_2 A_7_1 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XB1_1 B1 B_1_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XB1_2 B_1_1 B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XB2_1 B1 B_2_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XB2_2 B_2_1 B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XB3_1 B1 B_3_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XB3_2 B_3_1 B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XB4_1 B1 B_4_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XB4_2 B_4_1 B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XB5_1 B1 B_5_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XB5_2 B_5_1 B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.85
.ends
