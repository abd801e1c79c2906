* res_series_large: ratio and value errors of the series resistor large cell
*------------------------------------------------------------------------------
* res_series_large.spice  Bias divider of series units against its units
*------------------------------------------------------------------------------

* 0.1 V across each resistor, terminal to terminal, both at a common mode
* of vdd/2 over the substrate at 0 V. A has 7 chains of four units in
* parallel and B 5, so the drawn ratio R(B)/R(A) is 1.4. The schematic's
* units, kit devices one to a line, stand beside the cell at the same
* bias, so that the value error holds only what the layout adds.

Xdut a1 a2 b1 b2 0 res_series_large

Va1 a1 0 {vdd/2 + 0.1}
Va2 a2 0 {vdd/2}
Vb1 b1 0 {vdd/2 + 0.1}
Vb2 b2 0 {vdd/2}

*--------------------------------------------------------------- schematic ----
XsA1_1 sa1 sa_1_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA1_2 sa_1_1 sa_1_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA1_3 sa_1_2 sa_1_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA1_4 sa_1_3 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA2_1 sa1 sa_2_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA2_2 sa_2_1 sa_2_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA2_3 sa_2_2 sa_2_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA2_4 sa_2_3 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA3_1 sa1 sa_3_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA3_2 sa_3_1 sa_3_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA3_3 sa_3_2 sa_3_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA3_4 sa_3_3 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA4_1 sa1 sa_4_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA4_2 sa_4_1 sa_4_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA4_3 sa_4_2 sa_4_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA4_4 sa_4_3 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA5_1 sa1 sa_5_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA5_2 sa_5_1 sa_5_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA5_3 sa_5_2 sa_5_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA5_4 sa_5_3 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA6_1 sa1 sa_6_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA6_2 sa_6_1 sa_6_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA6_3 sa_6_2 sa_6_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA6_4 sa_6_3 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA7_1 sa1 sa_7_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA7_2 sa_7_1 sa_7_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA7_3 sa_7_2 sa_7_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsA7_4 sa_7_3 sa2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB1_1 sb1 sb_1_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB1_2 sb_1_1 sb_1_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB1_3 sb_1_2 sb_1_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB1_4 sb_1_3 sb2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB2_1 sb1 sb_2_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB2_2 sb_2_1 sb_2_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB2_3 sb_2_2 sb_2_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB2_4 sb_2_3 sb2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB3_1 sb1 sb_3_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB3_2 sb_3_1 sb_3_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB3_3 sb_3_2 sb_3_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB3_4 sb_3_3 sb2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB4_1 sb1 sb_4_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB4_2 sb_4_1 sb_4_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB4_3 sb_4_2 sb_4_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB4_4 sb_4_3 sb2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB5_1 sb1 sb_5_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB5_2 sb_5_1 sb_5_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB5_3 sb_5_2 sb_5_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41
XsB5_4 sb_5_3 sb2 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.41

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
