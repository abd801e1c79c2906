* mim_pair: ratio and value errors of the LO coupling pair
*------------------------------------------------------------------------------
* mim_pair.spice  Two mirrored MIM arrays against each other and their units
*------------------------------------------------------------------------------

* Each capacitor is read between its top plate and its own BOT by .ac at
* 100 MHz, with a 1 V AC source on the top plate and every other net at AC
* ground, the top plates at vdd/2 as a coupling capacitor's are. The
* schematic's units stand beside the cell at the same bias, so that the
* value error holds only what the layout adds.

Xdut a1 bot1 a2 bot2 0 mim_pair_test

Va1   a1   0 {vdd/2}
Vbot1 bot1 0 0
Va2   a2   0 {vdd/2}
Vbot2 bot2 0 0

*--------------------------------------------------------------- schematic ----
XsA1 sa1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XsA2 sa1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XsA3 sa1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Vsa1 sa1 0 {vdd/2}

*----------------------------------------------------------------- figures ----
.control
op
foreach src va1 va2 vsa1
  alter $src acmag = 1
  ac lin 1 100e6 100e6
  let cx = 1e15 * imag(-i($src)) / (2 * pi * 100e6)
  set c_$src = "$&cx"
  echo "cff_$src = $&cx"
  alter $src acmag = 0
  destroy
end
let ratio = $c_va1 / $c_va2
let ratio_err_pct = 100 * abs(ratio - 1)
let err_1 = abs($c_va1 / $c_vsa1 - 1)
let err_2 = abs($c_va2 / $c_vsa1 - 1)
let value_err_pct = 50 * (err_1 + err_2 + abs(err_1 - err_2))
echo "ratio = $&ratio"
echo "ratio_err_pct = $&ratio_err_pct"
echo "value_err_pct = $&value_err_pct"
.endc
.end
