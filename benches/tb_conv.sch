v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_conv: conversion gain, supply current and RF-to-IF isolation} 0 -400 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} 100 0 0 0 {name=Vrf value="dc 0 sin(0 0.02 1.1e9)"}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l10 lab=src}
C {devices/gnd.sym} 100 30 0 0 {name=l11 lab=GND}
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
C {devices/code_shown.sym} 0 300 0 0 {name=bench only_toplevel=false value="
* RF: -30 dBm available, 0.02 V peak behind 50 ohm (0.01 V available).
* LO: 0 dBm available, 0.632 V peak behind 50 ohm, through the balun.
* The transient starts from the operating point. The window is 10 ns (one
* IF period, 10 LO and 11 RF periods), measured after the settling time;
* the 10 ns before it gives the settling figure. Settle and step come from
* timed runs at typ: halving the step to 5 ps moved the gain 0.002 dB and
* doubling the settle to 40 ns moved it 0.002 dB. The 1.1 GHz bin still
* holds some of the start-up, so rf_if_iso_db reads low (64.6 dB here
* against 71.5 dB after 40 ns), which errs on the safe side.
.control
* allowance switch
shell sh $ROOT/benches/wiring.sh
source wiring.ctl
reset
echo wiring = $&wiring

let v_av = 0.01
let t_settle = 20e-9
let t_win = 10e-9
let t_step = 10e-12
let t_start = t_settle - t_win
let t_stop = t_settle + t_win
tran $&t_step $&t_stop $&t_start $&t_step
linearize

let n_all = length(time) - 1
let n_half = n_all / 2
let idd_all = -i(vdd)
let idd_prev = mean(idd_all[0,n_half - 1])
let idd_win = mean(idd_all[n_half,n_all - 1])
let idd_ma = 1e3 * idd_win
let settle_ua = 1e6 * abs(idd_win - idd_prev)

let tif = time[n_half,n_all]
let vif = v(ifp)[n_half,n_all] - v(ifn)[n_half,n_all]
.endc
"}
C {devices/code_shown.sym} 400 500 0 0 {name=report only_toplevel=false value="
.control
let a_if = dft_amp(vif, tif, 100e6)
let a_rf = dft_amp(vif, tif, 1.1e9)
let gain_db = 20 * log10(a_if / v_av)
let rf_if_iso_db = 20 * log10(v_av / a_rf)
echo gain_db = $&gain_db
echo idd_ma = $&idd_ma
echo rf_if_iso_db = $&rf_if_iso_db
echo settle_ua = $&settle_ua
.endc
"}
