* pair_cg: current mismatch and capacitance balance of the common-gate pair
*------------------------------------------------------------------------------
* pair_cg.spice  Current mismatch and port capacitances of pair_cg_test
*------------------------------------------------------------------------------

* The pair sits as the micromixer's M3 and M2c do at typ: gate at VB3
* (2.5 V), sources at 1.15 V, drains at the tail node (1.75 V), so each
* half carries about 2 mA at typ, the block's tail current. Every port has
* its own source, so in the .ac runs each net is read with all others at
* AC ground, at 100 MHz.

Xdut da db g sa sb b vdd 0 pair_cg_test

* bias
Vdd vdd 0 {vdd}
Vda da  0 1.75
Vdb db  0 1.75
Vg  g   0 2.5
Vsa sa  0 1.15
Vsb sb  0 1.15
Vb  b   0 0

.control
op
let ia_ma = -1e3 * i(vda)
let ib_ma = -1e3 * i(vdb)
let mismatch_pct = 200 * abs(ia_ma - ib_ma) / (ia_ma + ib_ma)
echo "ia_ma = $&ia_ma"
echo "ib_ma = $&ib_ma"
echo "mismatch_pct = $&mismatch_pct"

* port capacitances
foreach src vda vdb vsa vsb
  alter $src acmag = 1
  ac lin 1 100e6 100e6
  let cx = 1e15 * imag(-i($src)) / (2 * pi * 100e6)
  set c_$src = "$&cx"
  echo "cff_$src = $&cx"
  alter $src acmag = 0
  destroy
end
let imb_d = 200 * abs($c_vda - $c_vdb) / ($c_vda + $c_vdb)
let imb_s = 200 * abs($c_vsa - $c_vsb) / ($c_vsa + $c_vsb)
let cap_imbalance_pct = max(imb_d, imb_s)
echo "cap_imbalance_pct = $&cap_imbalance_pct"
.endc
.end
