* pair_id: current mismatch and capacitance balance of the interdigitated pair
*------------------------------------------------------------------------------
* pair_id.spice  Current mismatch and port capacitances of pair_id_test
*------------------------------------------------------------------------------

* The pair sits as the micromixer's cascodes M2c and M3 do: gates at 2.4 V,
* sources at 1.2 V, drains at 1.8 V, at their current density (about
* 0.65 mA a half at typ). Every port has its own source, and the
* capacitances are read at 100 MHz with all other nets at AC ground.

Xdut da db ga gb s b vdd 0 pair_id_test

* bias
Vdd vdd 0 {vdd}
Vda da  0 1.8
Vdb db  0 1.8
Vga ga  0 2.4
Vgb gb  0 2.4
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

* port capacitances
foreach src vda vdb vga vgb
  alter $src acmag = 1
  ac lin 1 100e6 100e6
  let cx = 1e15 * imag(-i($src)) / (2 * pi * 100e6)
  set c_$src = "$&cx"
  echo "cff_$src = $&cx"
  alter $src acmag = 0
  destroy
end
let imb_d = 200 * abs($c_vda - $c_vdb) / ($c_vda + $c_vdb)
let imb_g = 200 * abs($c_vga - $c_vgb) / ($c_vga + $c_vgb)
let cap_imbalance_pct = max(imb_d, imb_g)
echo "cap_imbalance_pct = $&cap_imbalance_pct"
.endc
.end
