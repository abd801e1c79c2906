* res_series: ratio and value errors of the series resistor test cell
*------------------------------------------------------------------------------
* res_series.spice  Gate resistor pair of series units against its units
*------------------------------------------------------------------------------

* 0.1 V across each resistor, terminal to terminal, both at a common mode
* of vdd/2 over the substrate at 0 V. Each resistor is two units in
* series, so the drawn ratio R(B)/R(A) is 1. The schematic's units, kit
* devices one to a line, stand beside the cell at the same bias, so that
* the value error holds only what the layout adds.

Xdut a1 a2 b1 b2 0 res_series_test

Va1 a1 0 {vdd/2 + 0.1}
Va2 a2 0 {vdd/2}
Vb1 b1 0 {vdd/2 + 0.1}
Vb2 b2 0 {vdd/2}

*--------------------------------------------------------------- schematic ----
XsA1 sa1 sam 0 sky130_fd_pr__res_xhigh_po_0p69 l=1.59
XsA2 sam sa2 0 sky130_fd_pr__res_xhigh_po_0p69 l=1.59
XsB1 sb1 sbm 0 sky130_fd_pr__res_xhigh_po_0p69 l=1.59
XsB2 sbm sb2 0 sky130_fd_pr__res_xhigh_po_0p69 l=1.59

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
let ratio_err_pct = 100 * abs(ratio - 1)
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
