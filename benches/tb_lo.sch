v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_lo: LO swing at the quad's gates from the Type I balun} 0 -400 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} 100 0 0 0 {name=Vrf value="dc 0 ac 0"}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l10 lab=src}
C {devices/gnd.sym} 100 30 0 0 {name=l11 lab=GND}
C {devices/res.sym} 200 -100 0 0 {name=Rrf value=50 m=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l12 lab=src}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l13 lab=rf}
C {devices/vsource.sym} 0 200 0 0 {name=Vlo value="dc 0 ac 0.632456"}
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
C {devices/code_shown.sym} 0 300 0 0 {name=bench only_toplevel=false value="
* 0 dBm available at 1 GHz: 0.632 V peak behind 50 ohm. The quad's gates
* sit at the VLO that the block makes, both pairs half on, so the .ac
* sees the gate load at the LO's zero crossing.
.control
op
let idd_ma = -1e3 * i(vdd)
let vlo = v(xdut.vlo)
echo idd_ma = $&idd_ma
echo vlo_v = $&vlo
ac lin 1 1e9 1e9
let lo_gp_v = abs(v(xdut.lo_gp))
let lo_gn_v = abs(v(xdut.lo_gn))
let lo_gd_v = abs(v(xdut.lo_gp) - v(xdut.lo_gn)) / 2
let lo_pin_p_v = abs(v(lop))
let lo_pin_n_v = abs(v(lon))
echo lo_gp_v = $&lo_gp_v
echo lo_gn_v = $&lo_gn_v
echo lo_gd_v = $&lo_gd_v
echo lo_pin_p_v = $&lo_pin_p_v
echo lo_pin_n_v = $&lo_pin_n_v
.endc
"}
