* pair_cc: systematic current mismatch of the common-centroid pair
*------------------------------------------------------------------------------
* pair_cc.spice  Current mismatch of the pair test cell
*------------------------------------------------------------------------------

* The gate is set to 1.1 V so that each half carries about 2 mA at typ, the
* micromixer's current a side.

Xdut da db g g s s vdd 0 pair_cc_test

* bias
Vdd vdd 0 {vdd}
Vda da  0 {vdd/2}
Vdb db  0 {vdd/2}
Vg  g   0 1.1
Vs  s   0 0

.control
op
let ia = -i(vda)
let ib = -i(vdb)
let ia_ma = 1e3 * ia
let ib_ma = 1e3 * ib
let mismatch_pct = 100 * abs(ia - ib) / ((ia + ib) / 2)
echo "ia_ma = $&ia_ma"
echo "ib_ma = $&ib_ma"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
