* quad: output current imbalance of the Gilbert quad test cell
*------------------------------------------------------------------------------
* quad.spice  Output current imbalance of the quad test cell
*------------------------------------------------------------------------------

* All four gates at one voltage and 2 mA sunk from each tail, the
* micromixer's tail current. The outputs sit at 0.8 vdd, near the IF node.

Xdut ta tb lo lo op on b vdd 0 quad_test

Vdd vdd 0 {vdd}
Vlo lo  0 {0.9 * vdd}
Vop op  0 {0.8 * vdd}
Von on  0 {0.8 * vdd}
Ita ta  0 2m
Itb tb  0 2m
Vb  b   0 0

.control
op
let iop_ma = -1e3 * i(vop)
let ion_ma = -1e3 * i(von)
let imbalance_pct = 200 * abs(iop_ma - ion_ma) / (iop_ma + ion_ma)
echo "vta = $&v(ta)"
echo "iop_ma = $&iop_ma"
echo "ion_ma = $&ion_ma"
echo "imbalance_pct = $&imbalance_pct"
.endc
.end
