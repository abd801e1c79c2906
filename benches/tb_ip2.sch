v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_ip2: two-tone second-order intercept at the input} 0 -400 0 0 0.4 0.4 {}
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
* Two equal tones at 1.10 and 1.11 GHz, each at -20 dBm available. LO 0 dBm
* available through the balun. IM2 falls at 10 MHz at the IF output,
* beside the wanted 100 and 110 MHz. The window is 100 ns, one period of the
* 10 MHz spacing, so a DC offset between IFP and IFN adds nothing to the
* IM2 bin, after 20 ns of settling at a fixed 20 ps step.
* IIP2 = p_in + (wanted - IM2), the wanted tone being the mean of the two.
* The step comes from the 30 mismatch samples at typ run at 10 and 20 ps:
* the worst sample moved 0.03 dB and no sample more than 0.6 dB, the
* largest moves being those nearest the floor. With one tone the IM2 bin
* reads about -112 dBV, the start-up's leakage, so a sample's IIP2 reads
* low, never high, once IM2 nears that floor.
.param a_tone = 0.02
.control
* allowance switch
shell sh $ROOT/benches/wiring.sh
source wiring.ctl
reset
echo wiring = $&wiring

let p_in = -20
let t_settle = 20e-9
let t_win = 100e-9
let t_step = 20e-12
let t_stop = t_settle + t_win
let a = 2 * sqrt(2 * 50 * 1e-3 * exp(ln(10) * p_in / 10))
alterparam a_tone = $&a
reset
tran $&t_step $&t_stop $&t_settle $&t_step
linearize
let tif = time
let vif = v(ifp) - v(ifn)
let a_10 = dft_amp(vif, tif, 10e6)
let a_100 = dft_amp(vif, tif, 100e6)
let a_110 = dft_amp(vif, tif, 110e6)
let im2_dbv = 20 * log10(a_10)
let wanted_dbv = 20 * log10(0.5 * (a_100 + a_110))
let iip2_dbm = p_in + wanted_dbv - im2_dbv
echo im2_dbv = $&im2_dbv
echo wanted_dbv = $&wanted_dbv
echo iip2_dbm = $&iip2_dbm
.endc
"}
