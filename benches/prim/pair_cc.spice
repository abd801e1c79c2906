* pair_cc: systematic current mismatch of the common-centroid pair test cell
* (row pair_cc_mismatch_pct). Both halves at one gate voltage (1.1 V, about
* 2 mA a half at typ, the micromixer's current a side), one drain voltage
* (vdd/2) and one source voltage (0 V, body tied to the source); the
* n-well ring on vdd, the outer p-tap ring on 0 V. Measures the currents
* into DA and DB by .op.
* Prints: mismatch_pct = 100 |I(A) - I(B)| / ((I(A) + I(B)) / 2), in %;
* also ia_ma and ib_ma (mA) for the report.
Xdut da db g g s s vdd 0 pair_cc_test
Vdd vdd 0 {vdd}
Vda da 0 {vdd/2}
Vdb db 0 {vdd/2}
Vg g 0 1.1
Vs s 0 0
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
