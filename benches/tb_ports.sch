v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_ports: least real part of the ports' impedance, 10 MHz to 30 GHz} 0 -400 0 0 0.4 0.4 {}
C {micromixer.sym} 400 0 0 0 {name=xdut}
C {devices/capa.sym} 250 -100 0 0 {name=Cplate value="\{0.18e-12 * wiring\}" m=1}
C {devices/lab_pin.sym} 250 -130 0 0 {name=l90 lab=rf}
C {devices/gnd.sym} 250 -70 0 0 {name=l91 lab=GND}
C {devices/capa.sym} 300 -160 0 0 {name=Croute value="\{0.05e-12 * wiring\}" m=1}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l92 lab=rf}
C {devices/gnd.sym} 300 -130 0 0 {name=l93 lab=GND}
C {devices/code_shown.sym} 0 -300 0 0 {name=layout only_toplevel=false value="tcleval(
* Bench allowance for the layout, not part of the block. At RF, the DC
* block's metal3 bottom plate (about 0.12 pF of area, 0.18 pF with edges)
* and 0.05 pF of routing from the RF pad. At X, the input pair's gate
* wiring by the net it faces, from the sizing's parameter file.
*
* Each is counted once. The extracted block has its own wiring, so the
* bench's control first runs benches/wiring.sh, which sets wiring to 0
* when the block's netlist in the run's folder is headed as extracted,
* and the circuit is reset; the bench prints wiring. signoff sets no
* parameter of its own for an extracted run, and the corners, locked
* with the specification, apply to both netlists.
.param wiring = 1
Cxg  xdut.x 0       \{$c_x_gnd * wiring\}
Cxs1 xdut.x xdut.s1 \{$c_x_s1 * wiring\}
Cxs2 xdut.x xdut.s2 \{$c_x_s2 * wiring\}
Cxd2 xdut.x xdut.d2 \{$c_x_d2 * wiring\}
)"}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l1 lab=rf}
C {devices/lab_pin.sym} 300 20 0 0 {name=l2 lab=lop}
C {devices/lab_pin.sym} 300 40 0 0 {name=l3 lab=lon}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l4 lab=ifp}
C {devices/lab_pin.sym} 500 -20 0 1 {name=l5 lab=ifn}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l6 lab=vdd}
C {devices/gnd.sym} 400 100 0 0 {name=l7 lab=GND}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value=CACE\{vdd\}}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l8 lab=vdd}
C {devices/gnd.sym} 0 30 0 0 {name=l9 lab=GND}
C {devices/capa.sym} 600 100 0 0 {name=Cifp value=1p m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l16 lab=ifp}
C {devices/gnd.sym} 600 130 0 0 {name=l17 lab=GND}
C {devices/capa.sym} 650 100 0 0 {name=Cifn value=1p m=1}
C {devices/lab_pin.sym} 650 70 0 0 {name=l18 lab=ifn}
C {devices/gnd.sym} 650 130 0 0 {name=l19 lab=GND}
C {devices/code_shown.sym} 0 300 0 0 {name=bench only_toplevel=false value="
* Four impedances, each by 1 A of AC current into its pin and the real part
* of the pin's voltage, 50 points a decade from 10 MHz to 30 GHz:
*   1  LOP in common mode (LOP and LON driven in phase)
*   2  LOP in differential mode (in antiphase)
*   3  RF with the LP pair on and the LN pair off
*   4  RF with the LN pair on and the LP pair off
* For the LO pins the LO source is off and RF ends in 50 ohm; the pins'
* DC comes from the block through 1 Gohm, as the balun shorts them. For RF
* the LO pins end in the balun's 50 ohm outputs and the quad's gate nets
* are forced from here through r_force, 0.3 V above and below the VLO that
* the block makes; r_force is lifted to 1 Tohm for the LO modes. re_min_ohm
* is the least of the four, printed with its mode and frequency.
.param r_force = 1e12
.param r_rf = 50
.param r_lo = 1e12
Ilop 0 lop dc 0 ac 1
Ilon 0 lon dc 0 ac 1
Irf 0 rf dc 0 ac 0
Rlopdc lop 0 1e9
Rlondc lon 0 1e9
Rrfl rf 0 \{r_rf\}
Rlopl lop 0 \{r_lo\}
Rlonl lon 0 \{r_lo\}
Vgp gp 0 0
Vgn gn 0 0
Rgp gp xdut.lo_gp \{r_force\}
Rgn gn xdut.lo_gn \{r_force\}
.control
* allowance switch
shell sh $ROOT/benches/wiring.sh
source wiring.ctl
reset
echo wiring = $&wiring

let re_min = vector(4)
let f_min = vector(4)
let vlo = vector(1)

* LO pins, common then differential mode
op
ac dec 50 1e7 3e10
let re = real(v(lop))
let re_min[0] = vecmin(re)
let f_min[0] = vecmax(real(frequency) * (re eq vecmin(re)))
alter ilon acphase = 180
ac dec 50 1e7 3e10
let re = real(v(lop))
let re_min[1] = vecmin(re)
let f_min[1] = vecmax(real(frequency) * (re eq vecmin(re)))
setplot const

* RF, quad static in each state
alterparam r_force = 1
alterparam r_rf = 1e12
alterparam r_lo = 50
reset
alter ilop acmag = 0
alter ilon acmag = 0
alter irf acmag = 1
op
let vlo[0] = v(xdut.vlo)
alter vgp dc = vlo
alter vgn dc = vlo
op
let vlo[0] = v(xdut.vlo)
alter vgp dc = vlo + 0.3
alter vgn dc = vlo - 0.3
ac dec 50 1e7 3e10
let re = real(v(rf))
let re_min[2] = vecmin(re)
let f_min[2] = vecmax(real(frequency) * (re eq vecmin(re)))
alter vgp dc = vlo - 0.3
alter vgn dc = vlo + 0.3
ac dec 50 1e7 3e10
let re = real(v(rf))
let re_min[3] = vecmin(re)
let f_min[3] = vecmax(real(frequency) * (re eq vecmin(re)))
setplot const

* least of the four
let re_min_ohm = vecmin(re_min)
let pick = re_min eq re_min_ohm
let re_min_mode = vecmax(pick * vector(4)) + 1
let re_min_ghz = 1e-9 * vecmax(pick * f_min)
let lo_cm_re_min_ohm = re_min[0]
let lo_dm_re_min_ohm = re_min[1]
let rf_lp_re_min_ohm = re_min[2]
let rf_ln_re_min_ohm = re_min[3]
echo lo_cm_re_min_ohm = $&lo_cm_re_min_ohm
echo lo_dm_re_min_ohm = $&lo_dm_re_min_ohm
echo rf_lp_re_min_ohm = $&rf_lp_re_min_ohm
echo rf_ln_re_min_ohm = $&rf_ln_re_min_ohm
echo re_min_mode = $&re_min_mode
echo re_min_ghz = $&re_min_ghz
echo re_min_ohm = $&re_min_ohm
.endc
"}
