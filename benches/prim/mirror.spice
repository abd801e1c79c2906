* mirror: ratio error of the mirror test cell
*------------------------------------------------------------------------------
* mirror.spice  Output over input current of the 1:1 mirror test cell
*------------------------------------------------------------------------------

* 2 mA into the diode, as M1 carries in the micromixer. The output drain
* follows the input's through an ideal unity-gain source, so the two halves
* sit at one drain voltage and only the layout sets the ratio.

Xdut g do sr so b vdd 0 mirror_test

Vdd vdd 0 {vdd}
Iin vdd g 2m
Edo do 0 g 0 1
Vsr sr 0 0
Vso so 0 0
Vb  b  0 0

.control
op
let iin_ma  = 1e3 * i(vsr)
let iout_ma = 1e3 * i(vso)
let ratio_err_pct = 100 * abs(iout_ma / iin_ma - 1)
echo "vg = $&v(g)"
echo "iin_ma = $&iin_ma"
echo "iout_ma = $&iout_ma"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
