* switch: the bench allowance switch on a 1 pF allowance
*------------------------------------------------------------------------------
* switch.spice  Allowance capacitor read by .ac after the switch
*------------------------------------------------------------------------------

* The test writes the run folder's cells.spice and replaces ROOT. At 1 GHz
* 1 pF draws 6.2832 mA from 1 V, so c_pf reads the allowance in pF.
.option klu
.param wiring = 1
Vac a 0 dc 0 ac 1
Callow a 0 {1e-12 * wiring}
Rleak a 0 1e12

.control
shell sh ROOT/benches/wiring.sh
source wiring.ctl
reset
ac lin 1 1e9 1e9
let c_pf = 1e12 * imag(-i(vac)) / (2 * pi * 1e9)
echo wiring = $&wiring
echo c_pf = $&c_pf
.endc
.end
