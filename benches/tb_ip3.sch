v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_ip3: two-tone third-order intercept at the input} 0 -400 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} 100 0 0 0 {name=Vrf1 value="dc 0 sin(0 \{a_tone\} 1.10e9)"}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l10 lab=src}
C {devices/lab_pin.sym} 100 30 0 0 {name=l11 lab=tone2}
C {devices/vsource.sym} 100 100 0 0 {name=Vrf2 value="dc 0 sin(0 \{a_tone\} 1.11e9)"}
C {devices/lab_pin.sym} 100 70 0 0 {name=l25 lab=tone2}
C {devices/gnd.sym} 100 130 0 0 {name=l26 lab=GND}
C {devices/res.sym} 200 -100 0 0 {name=Rrf value=50 m=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l12 lab=src}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l13 lab=rf}
C {devices/vsource.sym} 0 200 0 0 {name=Vlo value="dc 0 sin(0 0.632456 1e9)"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l14 lab=losrc}
C {devices/gnd.sym} 0 230 0 0 {name=l15 lab=GND}
C {devices/res.sym} 100 200 1 0 {name=Rlo value=50 m=1}
C {devices/lab_pin.sym} 70 200 0 0 {name=l16 lab=losrc}
C {devices/lab_pin.sym} 130 200 0 1 {name=l17 lab=loin}
C {marchand.sym} 200 200 0 0 {name=xbal c=0.57735 z0=50 f0=1e9}
C {devices/lab_pin.sym} 140 200 0 0 {name=l18 lab=loin}
C {devices/lab_pin.sym} 260 180 0 1 {name=l19 lab=lop}
C {devices/lab_pin.sym} 260 220 0 1 {name=l20 lab=lon}
C {devices/capa.sym} 600 100 0 0 {name=Cifp value=1p m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l21 lab=ifp}
C {devices/gnd.sym} 600 130 0 0 {name=l22 lab=GND}
C {devices/capa.sym} 650 100 0 0 {name=Cifn value=1p m=1}
C {devices/lab_pin.sym} 650 70 0 0 {name=l23 lab=ifn}
C {devices/gnd.sym} 650 130 0 0 {name=l24 lab=GND}
C {devices/code.sym} 0 500 0 0 {name=dft only_toplevel=false value="tcleval(.include [abs_sym_path if_dft.spice])"}
C {devices/code_shown.sym} 0 600 0 0 {name=bench only_toplevel=false value="
* Two equal tones at 1.10 and 1.11 GHz, each at p_in dBm available. LO
* 0 dBm available through the balun. IM3 falls at 90 and 120 MHz, beside
* the wanted 100 and 110 MHz. The window is 100 ns, one period of the
* 10 MHz spacing, after the settling time, at a fixed step.
* Two levels, -20 and -15 dBm a tone. IIP3 is read at the lower level on
* each side from its adjacent wanted tone, and printed only where the IM3
* slope between the levels is 3 +/- 0.3 dB/dB on both sides.
* Step and levels come from runs at typ and ff. Halving the 10 ps step and
* ngspice's default reltol of 1e-3 together moved IM3 by 0.01 dB or less.
* The floor is the start-up's leakage into the IM3 bins, which read about
* -107 dBV with no IM3 (tones at -45 and -40 dBm) after 20 ns of settling.
* At -25 dBm a tone IM3 sat only 16 dB above it and its slope read 2.77,
* so the lower level is -20 dBm, where IM3 sits 30 dB above it.
.param a_tone = 0.02
.control
* allowance switch
shell sh $ROOT/benches/wiring.sh
source wiring.ctl
reset
echo wiring = $&wiring

let t_settle = 20e-9
let t_win = 100e-9
let t_step = 10e-12
let t_stop = t_settle + t_win
let p_in = vector(2)
let p_in[0] = -20
let p_in[1] = -15

let a_90 = vector(2)
let a_100 = vector(2)
let a_110 = vector(2)
let a_120 = vector(2)
let k = 0
repeat 2
  let p = p_in[k]
  let a = 2 * sqrt(2 * 50 * 1e-3 * exp(ln(10) * p / 10))
  alterparam a_tone = $&a
  reset
  tran $&t_step $&t_stop $&t_settle $&t_step
  linearize
  let tif = time
  let vif = v(ifp) - v(ifn)
  let a_90[k] = dft_amp(vif, tif, 90e6)
  let a_100[k] = dft_amp(vif, tif, 100e6)
  let a_110[k] = dft_amp(vif, tif, 110e6)
  let a_120[k] = dft_amp(vif, tif, 120e6)
  let k = k + 1
end
setplot const

let db_90 = 20 * log10(a_90)
let db_100 = 20 * log10(a_100)
let db_110 = 20 * log10(a_110)
let db_120 = 20 * log10(a_120)
let step_db = p_in[1] - p_in[0]
let im3_slope_lo = (db_90[1] - db_90[0]) / step_db
let im3_slope_hi = (db_120[1] - db_120[0]) / step_db
let iip3_lo_dbm = p_in[0] + (db_100[0] - db_90[0]) / 2
let iip3_hi_dbm = p_in[0] + (db_110[0] - db_120[0]) / 2
let v_av = sqrt(2 * 50 * 1e-3 * exp(ln(10) * p_in[0] / 10))
let gain_db = 20 * log10(0.5 * (a_100[0] + a_110[0]) / v_av)
let slope_ok = (abs(im3_slope_lo - 3) le 0.3) * (abs(im3_slope_hi - 3) le 0.3)
let iip3_dbm = iip3_lo_dbm + (iip3_hi_dbm lt iip3_lo_dbm) * (iip3_hi_dbm - iip3_lo_dbm)

echo gain_db = $&gain_db
echo im3_slope_lo = $&im3_slope_lo
echo im3_slope_hi = $&im3_slope_hi
if slope_ok
  echo iip3_lo_dbm = $&iip3_lo_dbm
  echo iip3_hi_dbm = $&iip3_hi_dbm
  echo iip3_dbm = $&iip3_dbm
end
.endc
"}
