* res_array: ratio error of the resistor array test cell
*------------------------------------------------------------------------------
* res_array.spice  R(B) over R(A) of the 4:2 resistor array test cell
*------------------------------------------------------------------------------

* 0.1 V across each resistor, terminal to terminal, both at a common mode
* of vdd/2 over the substrate at 0 V. A has four units in parallel and B
* two, so the drawn ratio R(B)/R(A) is 2.

Xdut a1 a2 b1 b2 0 res_test

Va1 a1 0 {vdd/2 + 0.1}
Va2 a2 0 {vdd/2}
Vb1 b1 0 {vdd/2 + 0.1}
Vb2 b2 0 {vdd/2}

.control
op
let ra = 0.1 / i(va2)
let rb = 0.1 / i(vb2)
let ratio = rb / ra
let ratio_err_pct = 100 * abs(ratio / 2 - 1)
echo "ra_ohm = $&ra"
echo "rb_ohm = $&rb"
echo "ratio = $&ratio"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
