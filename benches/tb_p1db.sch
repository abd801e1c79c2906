v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_p1db: input 1 dB compression point} 0 -400 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} 100 0 0 0 {name=Vrf value="dc 0 sin(0 \{a_tone\} 1.1e9)"}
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
C {devices/code_shown.sym} 0 600 0 0 {name=bench only_toplevel=false value="
* One tone at 1.1 GHz, p_in dBm available. LO 0 dBm available through the
* balun. Each point is the conversion bench's run: 20 ns of settling, then
* a 10 ns window at a 10 ps step, read at 100 MHz by single-bin DFT.
* The gain at -30 dBm is the reference. The search runs on the drop
* d(p) = g(-30) - g(p), for d = 1 dB: a secant step from the last two
* points until a point lies past 1 dB, then false position (Illinois)
* inside the bracket, at most 6 points after the reference. Its steps are
* held between 1 and 10 dB up and below +10 dBm. The 1 dB point printed is
* the linear interpolation inside the last bracket. A search that finds no
* drop of 1 dB prints no figure, so its run fails.
.param a_tone = 0.02
.control
* allowance switch
shell sh $ROOT/benches/wiring.sh
source wiring.ctl
reset
echo wiring = $&wiring

let t_settle = 20e-9
let t_win = 10e-9
let t_step = 10e-12
let t_stop = t_settle + t_win
let p_max = 10
let n_max = 6

let p_pts = vector(7)
let g_pts = vector(7)
let p = -30
let n = 0
let p_lo = -30
let f_lo = -1
let w_lo = -1
let p_hi = 0
let f_hi = 0
let w_hi = 0
let p_prev = -30
let f_prev = -1
let have_hi = 0
let side = 0
let done = 0
while n le n_max
  let a = 2 * sqrt(2 * 50 * 1e-3 * exp(ln(10) * p / 10))
  alterparam a_tone = $&a
  reset
  tran $&t_step $&t_stop $&t_settle $&t_step
  linearize
  let tif = time
  let vif = v(ifp) - v(ifn)
  let p_pts[n] = p
  let g_pts[n] = 20 * log10(dft_amp(vif, tif, 100e6) / (a / 2))
  setplot const

  let f = g_pts[0] - g_pts[n] - 1
  if n eq 0
    let p_next = -10
  else
    if f ge 0
      let p_hi = p
      let f_hi = f
      let w_hi = f
      if side eq 1
        let w_lo = w_lo / 2
      end
      let side = 1
      let have_hi = 1
    else
      let p_prev = p_lo
      let f_prev = f_lo
      let p_lo = p
      let f_lo = f
      let w_lo = f
      if side eq -1
        let w_hi = w_hi / 2
      end
      let side = -1
    end
    if abs(f) lt 0.02
      let done = 1
    end
    if have_hi
      let p_next = p_lo - w_lo * (p_hi - p_lo) / (w_hi - w_lo)
    else
      let p_next = p_lo - f_lo * (p_lo - p_prev) / (f_lo - f_prev + 1e-12)
      let p_next = p_next + (p_next lt p_lo + 1) * (p_lo + 1 - p_next)
      let p_next = p_next - (p_next gt p_lo + 10) * (p_next - p_lo - 10)
      let p_next = p_next - (p_next gt p_max) * (p_next - p_max)
    end
  end
  if done
    break
  end
  let p = p_next
  let n = n + 1
end

setplot const
let gain_ref_db = g_pts[0]
echo gain_ref_db = $&gain_ref_db
let search_points = n - 1 + done
echo search_points = $&search_points
if done
  let ip1db_dbm = p
  echo ip1db_dbm = $&ip1db_dbm
else
  if have_hi
    let ip1db_dbm = p_lo - f_lo * (p_hi - p_lo) / (f_hi - f_lo)
    echo ip1db_dbm = $&ip1db_dbm
  end
end
.endc
"}
