* mirror_min: ratio error of the 1:2 mirror at its smallest size
*------------------------------------------------------------------------------
* mirror_min.spice  Output over input current of mirror_min
*------------------------------------------------------------------------------

* 28 uA into the diode, the current density of mirror_test at 2 mA (33 uA
* a um of width), and the output at the diode's drain voltage, so only the
* layout sets the ratio against the drawn 2.

Xdut g do s b vdd 0 mirror_min

Vdd vdd 0 {vdd}
Iin vdd g 28u
Edo do 0 g 0 1
Vs  s  0 0
Vb  b  0 0

.control
op
let iin_ua  = 1e6 * 28e-6
let iout_ua = -1e6 * i(edo)
let ratio_err_pct = 100 * abs(iout_ua / iin_ua / 2 - 1)
echo "vg = $&v(g)"
echo "iout_ua = $&iout_ua"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
