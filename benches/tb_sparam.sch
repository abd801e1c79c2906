v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_sparam: S11 of the micromixer with the quad held static} 0 -400 0 0 0.4 0.4 {}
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
* The LO pins end in the balun's 50 ohm outputs with the LO source gone.
* The quad's gate nets are forced from here: first both to the VLO that
* the block makes, then LP 0.3 V above it and LN 0.3 V below, so the
* LP pair is on, in saturation, and the LN pair off. The first lines of
* output state that and are checked by the bench.
Vgp xdut.lo_gp 0 0
Vgn xdut.lo_gn 0 0

.control
* allowance switch
shell sh $ROOT/benches/wiring.sh
source wiring.ctl
reset
echo wiring = $&wiring

op
let vlo = v(xdut.vlo)
alter vgp dc = vlo
alter vgn dc = vlo
op
let vlo = v(xdut.vlo)
let von = vlo + 0.3
let voff = vlo - 0.3
alter vgp dc = von
alter vgn dc = voff
op

* quad state
let vlo = v(xdut.vlo)
let idd_ma = -1e3 * i(vdd)
let vgs_on = v(xdut.lo_gp) - v(xdut.ta)
let vgs_off = v(xdut.lo_gn) - v(xdut.ta)
let vds_on = v(ifp) - v(xdut.ta)
let static_ok = (vgs_on - vgs_off gt 0.55) * (vds_on gt vgs_on - 0.9)
echo vlo_v = $&vlo
echo idd_ma = $&idd_ma
echo vgs_on_v = $&vgs_on
echo vgs_off_v = $&vgs_off
echo vds_on_v = $&vds_on
echo static_ok = $&static_ok

* S11 from 0.8 to 1.4 GHz in 10 MHz steps, floored at 1 nV before the log
ac lin 61 0.8e9 1.4e9
let s11 = 2 * v(rf) - 1
let s11_mag = abs(s11)
let s11_floor = s11_mag + 1e-9
let s11_db_all = 20 * log10(s11_floor)
let s11_db = vecmax(s11_db_all)
let zin = v(rf) / (-i(vrf))
let zin_re = real(zin[30])
let zin_im = imag(zin[30])
echo zin_re_ohm = $&zin_re
echo zin_im_ohm = $&zin_im
echo s11_db = $&s11_db
.endc
"}
