*------------------------------------------------------------------------------
* res_large_scaled.spice  Large array of ideal wiring, with set errors
*------------------------------------------------------------------------------

* Each resistor is its kit units behind a series source of err times the
* voltage across them, so it reads (1 + err) times the units exactly, at
* any corner and temperature.
.param err_a = 0
.param err_b = 0

.subckt res_large A1 A2 B1 B2 VSS
Ea A1 na na A2 {err_a}
XA1 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA2 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA3 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA4 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA5 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA6 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA7 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA8 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA9 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA10 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA11 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA12 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA13 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA14 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA15 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XA16 na A2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
Eb B1 nb nb B2 {err_b}
XB1 nb B2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
XB2 nb B2 VSS sky130_fd_pr__res_high_po_5p73 l=2.63
.ends
