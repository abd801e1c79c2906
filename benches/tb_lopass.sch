v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_lopass: real part of the LO pins' impedance, common and differential mode} 0 -400 0 0 0.4 0.4 {}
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
C {devices/res.sym} 200 -100 0 0 {name=Rrf value=50 m=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l10 lab=rf}
C {devices/gnd.sym} 200 -70 0 0 {name=l11 lab=GND}
C {devices/isource.sym} 100 200 0 0 {name=Ilop value="dc 0 ac 1"}
C {devices/gnd.sym} 100 170 2 0 {name=l12 lab=GND}
C {devices/lab_pin.sym} 100 230 0 0 {name=l13 lab=lop}
C {devices/isource.sym} 200 200 0 0 {name=Ilon value="dc 0 ac 1"}
C {devices/gnd.sym} 200 170 2 0 {name=l14 lab=GND}
C {devices/lab_pin.sym} 200 230 0 0 {name=l15 lab=lon}
C {devices/capa.sym} 600 100 0 0 {name=Cifp value=1p m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l16 lab=ifp}
C {devices/gnd.sym} 600 130 0 0 {name=l17 lab=GND}
C {devices/capa.sym} 650 100 0 0 {name=Cifn value=1p m=1}
C {devices/lab_pin.sym} 650 70 0 0 {name=l18 lab=ifn}
C {devices/gnd.sym} 650 130 0 0 {name=l19 lab=GND}
C {devices/code_shown.sym} 0 300 0 0 {name=bench only_toplevel=false value="
* The balun's common mode is a lossless reactance, so the block's own
* common-mode impedance at LOP and LON must have a positive real part at
* every frequency, or the pair can oscillate with it. 1 A into each pin,
* in phase and then in antiphase, gives the impedance of one pin in each
* mode. The pins' DC comes from the operating point: the balun shorts
* them, so the bench holds them at 0 V through 1 Gohm.
Rlopdc lop 0 1e9
Rlondc lon 0 1e9
.control
op
ac dec 50 1e7 3e10
let lo_cm_re_min_ohm = vecmin(real(v(lop)))
echo lo_cm_re_min_ohm = $&lo_cm_re_min_ohm
alter ilon acphase = 180
ac dec 50 1e7 3e10
let lo_dm_re_min_ohm = vecmin(real(v(lop)))
echo lo_dm_re_min_ohm = $&lo_dm_re_min_ohm
.endc
"}
