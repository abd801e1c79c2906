* pair_cc: current mismatch and capacitance balance of the common-centroid pair
*------------------------------------------------------------------------------
* pair_cc.spice  Current mismatch and port capacitances of pair_cc_test
*------------------------------------------------------------------------------

* Both gates at 1.1 V, so each half carries about 2 mA at typ, the
* micromixer's current a side. Every port has its own source, so in the .ac
* runs each net is read with all others at AC ground. The capacitances are
* read at 100 MHz, where the wiring's resistance turns no measurable phase.

Xdut da db ga gb s b vdd 0 pair_cc_test

* bias
Vdd vdd 0 {vdd}
Vda da  0 {vdd/2}
Vdb db  0 {vdd/2}
Vga ga  0 1.1
Vgb gb  0 1.1
Vs  s   0 0
Vb  b   0 0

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
