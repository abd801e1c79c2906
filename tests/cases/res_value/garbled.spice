*------------------------------------------------------------------------------
* garbled.spice  A large array model broken mid-line
*------------------------------------------------------------------------------

.subckt res_large A1 A2 B1 B2 VSS
XA1 A1 A2 VSS sky130_fd_pr__res_xhigh_po_5p73 l=
XA2 A1 A2 VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.26
XB1 B1 B2 VSS sky130_fd_pr__res_xhi
.ends
