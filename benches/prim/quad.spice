* quad: output current imbalance and capacitance balance of the Gilbert quad
*------------------------------------------------------------------------------
* quad.spice  Output imbalance and port capacitances of quad_test
*------------------------------------------------------------------------------

* Xdut: all four gates at one voltage and itail (2 mA) sunk from each tail, the
* micromixer's tail current, outputs at 0.8 vdd near the IF node.
* Xcap: a second instance with every port on its own source (tails at
* 0.5 vdd, near their voltage in Xdut), so each net's capacitance is read
* at 100 MHz with all other nets at AC ground.

.param itail = 2m

Xdut ta tb lo lo op on b vdd 0 quad_test
Xcap cta ctb clp cln cop con b vdd 0 quad_test

Vdd vdd 0 {vdd}
Vlo lo  0 {0.9 * vdd}
Vop op  0 {0.8 * vdd}
Von on  0 {0.8 * vdd}
Ita ta  0 {itail}
Itb tb  0 {itail}
Vb  b   0 0

Vcta cta 0 {0.5 * vdd}
Vctb ctb 0 {0.5 * vdd}
Vclp clp 0 {0.9 * vdd}
Vcln cln 0 {0.9 * vdd}
Vcop cop 0 {0.8 * vdd}
Vcon con 0 {0.8 * vdd}

.control
op
let iop_ma = -1e3 * i(vop)
let ion_ma = -1e3 * i(von)
let imbalance_pct = 200 * abs(iop_ma - ion_ma) / (iop_ma + ion_ma)
echo "vta = $&v(ta)"
echo "iop_ma = $&iop_ma"
echo "ion_ma = $&ion_ma"
echo "imbalance_pct = $&imbalance_pct"

* port capacitances
foreach src vclp vcln vcop vcon
  alter $src acmag = 1
  ac lin 1 100e6 100e6
  let cx = 1e15 * imag(-i($src)) / (2 * pi * 100e6)
  set c_$src = "$&cx"
  echo "cff_$src = $&cx"
  alter $src acmag = 0
  destroy
end
let imb_lo = 200 * abs($c_vclp - $c_vcln) / ($c_vclp + $c_vcln)
let imb_out = 200 * abs($c_vcop - $c_vcon) / ($c_vcop + $c_vcon)
let cap_imbalance_pct = max(imb_lo, imb_out)
echo "cap_imbalance_pct = $&cap_imbalance_pct"
.endc
.end
