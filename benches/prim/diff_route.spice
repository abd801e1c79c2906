* diff_route: capacitance balance of the shielded differential route
*------------------------------------------------------------------------------
* diff_route.spice  C(P) against C(N) of the route test cell
*------------------------------------------------------------------------------

* Each line's total capacitance by .ac at 100 MHz, a 1 V AC source on the
* line and every other net at AC ground. The lines sit at vdd/2, the
* shield and the ring at 0 V. Each line carries one 2 um probe MIM to the
* shield, which the other line matches.

Xdut p n s 0 route_test

Vp p 0 {vdd/2}
Vn n 0 {vdd/2}
Vs s 0 0

.control
op
foreach src vp vn
  alter $src acmag = 1
  ac lin 1 100e6 100e6
  let cx = 1e15 * imag(-i($src)) / (2 * pi * 100e6)
  set c_$src = "$&cx"
  echo "cff_$src = $&cx"
  alter $src acmag = 0
  destroy
end
let imbalance_pct = 200 * abs($c_vp - $c_vn) / ($c_vp + $c_vn)
echo "imbalance_pct = $&imbalance_pct"
.endc
.end
