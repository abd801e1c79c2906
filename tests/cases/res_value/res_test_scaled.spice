*------------------------------------------------------------------------------
* res_test_scaled.spice  Test array of ideal wiring, with set errors
*------------------------------------------------------------------------------

* Each resistor is its kit units behind a series source of err times the
* voltage across them, so it reads (1 + err) times the units exactly, at
* any corner and temperature.
.param err_a = 0
.param err_b = 0

.subckt res_test A1 A2 B1 B2 VSS
Ea A1 na na A2 {err_a}
XA1 na A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
XA2 na A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
XA3 na A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
XA4 na A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
Eb B1 nb nb B2 {err_b}
XB1 nb B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
XB2 nb B2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
.ends
