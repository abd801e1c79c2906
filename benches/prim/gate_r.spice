* gate_r: gate resistance of the pair, contacts at one end and at both
*------------------------------------------------------------------------------
* gate_r.spice  Series resistance at the gate port of pair_cc_test and _e2
*------------------------------------------------------------------------------

* Both cells at the bias of the pair_cc bench. The real part of the gate
* port's impedance at 100 MHz, with every other net at AC ground, is the
* resistance in series with the gate capacitance.

Xone da db ga gb s b vdd 0 pair_cc_test
Xtwo da db ga2 gb2 s b vdd 0 pair_cc_e2

Vdd vdd 0 {vdd}
Vda da  0 {vdd/2}
Vdb db  0 {vdd/2}
Vga ga  0 1.1
Vgb gb  0 1.1
Vga2 ga2 0 1.1
Vgb2 gb2 0 1.1
Vs  s   0 0
Vb  b   0 0

.control
op
foreach src vga vgb vga2 vgb2
  alter $src acmag = 1
  ac lin 1 100e6 100e6
  let rx = real(1 / (-i($src)))
  echo "rg_$src = $&rx"
  alter $src acmag = 0
  destroy
end
.endc
.end
