*------------------------------------------------------------------------------
* res_series_large.spice  Resistor array test cell 7:5, four units in series
*------------------------------------------------------------------------------

* Each resistor is chains in parallel, each chain four units in series.
* The dummy stack of two units at each end has its heads tied to the
* substrate (VSS).
.subckt res_series_large A1 A2 B1 B2 VSS
XA1_1 A1 A_1_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA1_2 A_1_1 A_1_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA1_3 A_1_2 A_1_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA1_4 A_1_3 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA2_1 A1 A_2_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA2_2 A_2_1 A_2_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA2_3 A_2_2 A_2_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA2_4 A_2_3 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA3_1 A1 A_3_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA3_2 A_3_1 A_3_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA3_3 A_3_2 A_3_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA3_4 A_3_3 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA4_1 A1 A_4_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA4_2 A_4_1 A_4_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA4_3 A_4_2 A_4_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA4_4 A_4_3 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA5_1 A1 A_5_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA5_2 A_5_1 A_5_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA5_3 A_5_2 A_5_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA5_4 A_5_3 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA6_1 A1 A_6_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA6_2 A_6_1 A_6_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA6_3 A_6_2 A_6_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA6_4 A_6_3 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA7_1 A1 A_7_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA7_2 A_7_1 A_7_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA7_3 A_7_2 A_7_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XA7_4 A_7_3 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB1_1 B1 B_1_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB1_2 B_1_1 B_1_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB1_3 B_1_2 B_1_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB1_4 B_1_3 B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB2_1 B1 B_2_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB2_2 B_2_1 B_2_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB2_3 B_2_2 B_2_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB2_4 B_2_3 B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB3_1 B1 B_3_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB3_2 B_3_1 B_3_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB3_3 B_3_2 B_3_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB3_4 B_3_3 B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB4_1 B1 B_4_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB4_2 B_4_1 B_4_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB4_3 B_4_2 B_4_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB4_4 B_4_3 B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB5_1 B1 B_5_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB5_2 B_5_1 B_5_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB5_3 B_5_2 B_5_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XB5_4 B_5_3 B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XD3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XD4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
.ends
