* mim_array: ratio error of the MIM array test cell
*------------------------------------------------------------------------------
* mim_array.spice  C(A) over C(B) of the 4:2 MIM array test cell
*------------------------------------------------------------------------------

* Each capacitor is read between its terminal and BOT by .ac at 100 MHz,
* with a 1 V AC source on its terminal and every other net at AC ground.
* The top plates sit at vdd/2, as a coupling capacitor's do.

Xdut a b bot 0 mim_test

Va   a   0 {vdd/2}
Vb   b   0 {vdd/2}
Vbot bot 0 0

.control
op
foreach src va vb
  alter $src acmag = 1
  ac lin 1 100e6 100e6
  let cx = 1e15 * imag(-i($src)) / (2 * pi * 100e6)
  set c_$src = "$&cx"
  echo "cff_$src = $&cx"
  alter $src acmag = 0
  destroy
end
let ratio = $c_va / $c_vb
let ratio_err_pct = 100 * abs(ratio / 2 - 1)
echo "ratio = $&ratio"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
