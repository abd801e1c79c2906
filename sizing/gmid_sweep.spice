* gmid_sweep: thick-oxide nMOS and poly resistor data for the micromixer sizing
*------------------------------------------------------------------------------
* gmid_sweep.spice  gm/Id sweep of nfet_g5v0d10v5 at one corner
*------------------------------------------------------------------------------

* The corner's models, temperature and supply come from corner.spice, which
* sizing/gmid_run.tcl writes into each run folder before ngspice starts.
.include corner.spice
.option klu

*------------------------------------------------------------------ device ----
* One 7.5 um finger at L = 0.5 um, drain at 1.0 V. The body source sets VBS,
* so the sweep covers the common-gate and switch devices whose sources sit
* above VSS.
Xm d g 0 b sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 nf=1
Vd d 0 1.0
Vg g 0 0
Vb b 0 0

*--------------------------------------------------------------- resistors ----
* Two lengths a width give the end and body parts of each xhigh_po unit,
* and of the high_po unit of the source resistors.
Xr1 r1 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=1
Xr2 r2 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=11
Xr3 r3 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=1
Xr4 r4 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=11
Xr5 r5 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=1
Xr6 r6 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=11
Xr7 r7 0 0 sky130_fd_pr__res_high_po_5p73 l=1
Xr8 r8 0 0 sky130_fd_pr__res_high_po_5p73 l=11
Vr1 r1 0 0.1
Vr2 r2 0 0.1
Vr3 r3 0 0.1
Vr4 r4 0 0.1
Vr5 r5 0 0.1
Vr6 r6 0 0.1
Vr7 r7 0 0.1
Vr8 r8 0 0.1

*--------------------------------------------------------------------- mim ----
* the large unit of the DC-block and bypass capacitors, and the small unit
Xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Vc1 c1 0 dc 0 ac 1
Xc2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vc2 c2 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* resistors at 0.1 V
op
foreach n 1 2 3 4 5 6 7 8
  let r = 0.1 / (-i(vr$n))
  echo "r$n = $&r"
end

* mim at 100 MHz
ac lin 1 100e6 100e6
foreach n 1 2
  let c = imag(-i(vc$n)) / (2 * pi * 100e6)
  echo "c$n = $&c"
end

* nmos sweep, VSB from 0 to 3 V
save i(vd) @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gm]
+ @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
+ @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gds]
+ @m.xm.msky130_fd_pr__nfet_g5v0d10v5[cgg]
+ @m.xm.msky130_fd_pr__nfet_g5v0d10v5[css]
dc vg 0.3 2.5 0.02 vb 0 -3.0 -0.5
let id  = -i(vd)
let gm  = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmb = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gds = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gds]
let cgg = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let css = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[css]
wrdata nfet.dat id gm gmb gds cgg css
.endc
.end
