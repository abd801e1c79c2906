* pair_id: systematic current mismatch of the interdigitated pair
*------------------------------------------------------------------------------
* pair_id.spice  Current mismatch of the interdigitated pair test cell
*------------------------------------------------------------------------------

* The pair sits as the micromixer's cascodes M2c and M3 do: gates at 2.4 V,
* sources at 1.2 V, drains at 1.8 V, at their current density (0.68 mA a
* half at typ).

Xdut da db g g s b vdd 0 pair_id_test

* bias
Vdd vdd 0 {vdd}
Vda da  0 1.8
Vdb db  0 1.8
Vg  g   0 2.4
Vs  s   0 1.2
Vb  b   0 0

.control
op
let ia_ma = -1e3 * i(vda)
let ib_ma = -1e3 * i(vdb)
let mismatch_pct = 200 * abs(ia_ma - ib_ma) / (ia_ma + ib_ma)
echo "ia_ma = $&ia_ma"
echo "ib_ma = $&ib_ma"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
