v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_tails: DC tail currents of the micromixer} 0 -400 0 0 0.4 0.4 {}
C {micromixer.sym} 400 0 0 0 {name=xdut}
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
C {devices/vsource.sym} 100 0 0 0 {name=Vrf value="dc 0 ac 1"}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l10 lab=src}
C {devices/gnd.sym} 100 30 0 0 {name=l11 lab=GND}
C {devices/res.sym} 200 -100 0 0 {name=Rrf value=50 m=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l12 lab=src}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l13 lab=rf}
C {devices/res.sym} 200 100 0 0 {name=Rlop value=50 m=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l14 lab=lop}
C {devices/gnd.sym} 200 130 0 0 {name=l15 lab=GND}
C {devices/res.sym} 250 100 0 0 {name=Rlon value=50 m=1}
C {devices/lab_pin.sym} 250 70 0 0 {name=l16 lab=lon}
C {devices/gnd.sym} 250 130 0 0 {name=l17 lab=GND}
C {devices/capa.sym} 600 100 0 0 {name=Cifp value=1p m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l18 lab=ifp}
C {devices/gnd.sym} 600 130 0 0 {name=l19 lab=GND}
C {devices/capa.sym} 650 100 0 0 {name=Cifn value=1p m=1}
C {devices/lab_pin.sym} 650 70 0 0 {name=l20 lab=ifn}
C {devices/gnd.sym} 650 130 0 0 {name=l21 lab=GND}
C {devices/code_shown.sym} 0 200 0 0 {name=bench only_toplevel=false value="
* The tails are read on the schematic only, where the device names hold:
* M2c carries tail A and M3 tail B. The RF source is off and the LO pins
* end in 50 ohm.

.control
op
let ia_ua = 1e6 * @m.xdut.xm2c.msky130_fd_pr__nfet_g5v0d10v5[id]
let ib_ua = 1e6 * @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]
let di_ua = ia_ua - ib_ua
echo ia_ua = $&ia_ua
echo ib_ua = $&ib_ua
echo di_ua = $&di_ua
.endc
"}
