* res_series_large: ratio and value errors of the series resistor large cell
*------------------------------------------------------------------------------
* res_series_large.spice  Bias divider of series units against its units
*------------------------------------------------------------------------------

* 0.1 V across each resistor, terminal to terminal, both at a common mode
* of vdd/2 over the substrate at 0 V. A has 7 chains of two units in
* parallel and B 5, so the drawn ratio R(B)/R(A) is 1.4. The schematic's
* units, kit devices one to a line, stand beside the cell at the same
* bias, so that the value error holds only what the layout adds.

Xdut a1 a2 b1 b2 0 res_series_large

Va1 a1 0 {vdd/2 + 0.1}
Va2 a2 0 {vdd/2}
Vb1 b1 0 {vdd/2 + 0.1}
Vb2 b2 0 {vdd/2}

*--------------------------------------------------------------- schematic ----
XsA1_1 sa1 sa_1_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsA1_2 sa_1_1 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsA2_1 sa1 sa_2_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsA2_2 sa_2_1 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsA3_1 sa1 sa_3_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsA3_2 sa_3_1 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsA4_1 sa1 sa_4_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsA4_2 sa_4_1 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsA5_1 sa1 sa_5_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsA5_2 sa_5_1 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsA6_1 sa1 sa_6_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsA6_2 sa_6_1 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsA7_1 sa1 sa_7_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsA7_2 sa_7_1 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsB1_1 sb1 sb_1_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsB1_2 sb_1_1 sb2 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsB2_1 sb1 sb_2_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsB2_2 sb_2_1 sb2 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsB3_1 sb1 sb_3_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsB3_2 sb_3_1 sb2 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsB4_1 sb1 sb_4_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsB4_2 sb_4_1 sb2 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsB5_1 sb1 sb_5_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85
XsB5_2 sb_5_1 sb2 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.85

Vsa1 sa1 0 {vdd/2 + 0.1}
Vsa2 sa2 0 {vdd/2}
Vsb1 sb1 0 {vdd/2 + 0.1}
Vsb2 sb2 0 {vdd/2}

*----------------------------------------------------------------- figures ----
.control
op
let ra = 0.1 / i(va2)
let rb = 0.1 / i(vb2)
let ra_sch = 0.1 / i(vsa2)
let rb_sch = 0.1 / i(vsb2)
let ratio = rb / ra
let ratio_err_pct = 100 * abs(ratio / 1.4 - 1)
let err_a = abs(ra / ra_sch - 1)
let err_b = abs(rb / rb_sch - 1)
let value_err_pct = 50 * (err_a + err_b + abs(err_a - err_b))
echo "ra_ohm = $&ra"
echo "rb_ohm = $&rb"
echo "ra_sch_ohm = $&ra_sch"
echo "rb_sch_ohm = $&rb_sch"
echo "ratio = $&ratio"
echo "ratio_err_pct = $&ratio_err_pct"
echo "value_err_pct = $&value_err_pct"
.endc
.end
