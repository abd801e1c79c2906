v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_noise: DSB noise figure by .noise and transient noise} 0 -400 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} 100 0 0 0 {name=Vt value="dc 0 sin(0 \{a_tone\} \{f_tone\})"}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l10 lab=src}
C {devices/lab_pin.sym} 100 30 0 0 {name=l11 lab=s2}
C {devices/vsource.sym} 100 200 0 0 {name=Vrf value="dc 0 ac 1"}
C {devices/lab_pin.sym} 100 170 0 0 {name=l27 lab=s1}
C {devices/gnd.sym} 100 230 0 0 {name=l28 lab=GND}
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
C {devices/code_shown.sym} 900 -300 0 0 {name=bodies only_toplevel=false value="tcleval(
* The kit models the xhigh_po body as a voltage-dependent resistor, which
* ngspice simulates without thermal noise, so every xhigh_po group of the
* block is given its body's noise here for .noise: a grounded resistor of
* the body's value drives a transconductance of its inverse across the
* group. The body is rs (l - 0.0592) / (w - 0.056) s / n, at the corner's rs.
* The high_po groups (r and its replicas) are linear resistors in the kit
* and carry their own noise, so they have no injector.
.param rb_rlp = \{sw_sky130_fd_pr__res_xhigh_po_rs * [expr ($rl_l - 0.0592) / ($rl_w - 0.056) * $rl_s / $rl_n]\}
.param rb_rbt = \{sw_sky130_fd_pr__res_xhigh_po_rs * [expr ($rbt_l - 0.0592) / ($rbt_w - 0.056) * $rbt_s / $rbt_n]\}
.param rb_rbb = \{sw_sky130_fd_pr__res_xhigh_po_rs * [expr ($rbb_l - 0.0592) / ($rbb_w - 0.056) * $rbb_s / $rbb_n]\}
.param rb_rg = \{sw_sky130_fd_pr__res_xhigh_po_rs * [expr ($rg_l - 0.0592) / ($rg_w - 0.056) * $rg_s / $rg_n]\}
.param rb_rlo = \{sw_sky130_fd_pr__res_xhigh_po_rs * [expr ($rlo_l - 0.0592) / ($rlo_w - 0.056) * $rlo_s / $rlo_n]\}
.param rb_rt = \{sw_sky130_fd_pr__res_xhigh_po_rs * [expr ($rt_l - 0.0592) / ($rt_w - 0.056) * $rt_s / $rt_n]\}
Rz_rlp z_rlp 0 \{rb_rlp\}
Gz_rlp ifp vdd z_rlp 0 \{1 / rb_rlp\}
Rz_rln z_rln 0 \{rb_rlp\}
Gz_rln ifn vdd z_rln 0 \{1 / rb_rlp\}
Rz_rbt z_rbt 0 \{rb_rbt\}
Gz_rbt xdut.vlo vdd z_rbt 0 \{1 / rb_rbt\}
Rz_rbb z_rbb 0 \{rb_rbb\}
Gz_rbb xdut.vb3 xdut.vlo z_rbb 0 \{1 / rb_rbb\}
Rz_rgp z_rgp 0 \{rb_rg\}
Gz_rgp xdut.lo_gp xdut.vlo z_rgp 0 \{1 / rb_rg\}
Rz_rgn z_rgn 0 \{rb_rg\}
Gz_rgn xdut.lo_gn xdut.vlo z_rgn 0 \{1 / rb_rg\}
Rz_rlop z_rlop 0 \{rb_rlo\}
Gz_rlop lop xdut.lo_rp z_rlop 0 \{1 / rb_rlo\}
Rz_rlon z_rlon 0 \{rb_rlo\}
Gz_rlon lon xdut.lo_rn z_rlon 0 \{1 / rb_rlo\}
Rz_rt z_rt 0 \{rb_rt\}
Gz_rt xdut.nt xdut.ta z_rt 0 \{1 / rb_rt\}
)"}
C {devices/code.sym} 900 -600 0 0 {name=seq only_toplevel=false value="tcleval([exec tclsh [abs_sym_path noise_seq.tcl] Vue ue 1 13201 50e-12]
[exec tclsh [abs_sym_path noise_seq.tcl] Vui ui 2 13201 50e-12])"}
C {devices/code.sym} 900 -500 0 0 {name=steer only_toplevel=false value="tcleval(.csparam v_steer = [expr $pred_steer_v]
.csparam seq_step = \{Vue_step\}
.csparam seq_stop = \{min(Vue_stop, Vui_stop)\})"}
C {devices/code_shown.sym} 0 600 0 0 {name=bench only_toplevel=false value="
* Static part. The quad's gate nets are forced through r_force from here:
* first with LP on and LN off (each 0.3 V from VLO), then with every gate at
* VLO (both pairs on, the quad's own noise at its largest and the RF
* stage's cancelled), then with every gate 1.5 V under VLO (quad off, the
* IF side alone). The kit gives a fully-on nfet_g5v0d10v5 negative thermal
* noise, so the least drain-source margin over vdsat of the switches that
* are on, sat_margin_mv, is printed, and nf_dsb_db only where it is above
* zero.
* In the first state the noise at 0.9 and 1.1 GHz, referred to the source
* EMF, less the bench source's own and less the IF side's own at the same
* frequencies (read in the third state and referred by the first state's
* gain), is the RF side's equivalent density e_dev2; the IF side's is
* counted once, at the IF. The third state gives the IF side's density
* n_off at 100 MHz, and the second less the third the quad's n_quad.
* Transient part. The gates are released and the LO drives the quad. The
* source EMF carries noise of 4kT0 50 (T0 = 290 K) plus e_dev2, and a noise
* current between IFP and IFN gives n_off at the IF. Both are unit Gaussian
* sequences of fixed seeds, written into the deck by noise_seq.tcl as PWL
* sources and scaled here: samples every seq_step, linear between them, as
* trnoise draws them. trnoise itself is not used because ngspice-45 here
* does not hold its sequence to .option seed: one deck run three times read
* three different densities. The record is 64 windows of 10 ns after
* 20 ns of settling, with seq_step (50 ps) as the largest step, saving only
* the IF nets, the supply current and the gates. Every sample is a
* breakpoint, so seq_step sets the run's cost: at typ a 100 ns run took 40 s
* on one core at 50 ps, and 145 s at 20 ps. A sequence linear between
* samples has its density shaped by sinc^4(f seq_step): -0.072 dB at 1.0 GHz
* for 50 ps, made up in the EMF's density (left within 0.015 dB at 0.9 and
* 1.1 GHz), and -0.0014 dB at the IF, left as it is. The bands at three
* times the LO, which fold into the IF by about a ninth, are shaped by
* -0.67 dB. A record that runs past the sequences prints no figure.
* The approximation: the devices' noise is taken as stationary under
* switching and white across the bands that fold into the IF. The quad's
* own noise, which flows only while both of a pair are on, is added as
* n_quad times the fraction of the record that the gates spend within
* v_steer, the gate voltage that steers 95 % of a tail (from the sizing).
* Two tones of -30 dBm at 1.1 and 0.9 GHz, run first, give the conversion
* from the EMF at each sideband. The DSB noise figure is the IF density
* over the part due to the source at T0 in those two sidebands.
.param na = 0
.param nb = 0
.param a_tone = 0
.param f_tone = 1.1e9
.param r_force = 1
* The forced states' operating point at ff_3v6_m40c once converged to VLO
* at -5.7e15 V, a solution of the kit's xhigh_po voltage coefficient,
* whose body current levels off at large voltages. Newton starts VLO and
* VB3 near their bias, so that it finds the real one.
.nodeset v(xdut.vlo) = \{0.86 * vdd\} v(xdut.vb3) = \{0.7 * vdd\}
Vgp gp 0 0
Vgn gn 0 0
Rgp gp xdut.lo_gp \{r_force\}
Rgn gn xdut.lo_gn \{r_force\}
Bn s2 s1 v = \{na\} * v(ue)
Bif ifp ifn i = \{nb\} * v(ui)
Iz ifp ifn dc 0 ac 0
.control
* allowance switch
shell sh $ROOT/benches/wiring.sh
source wiring.ctl
reset
echo wiring = $&wiring

let kt0 = 1.380649e-23 * 290
let es2 = 4 * kt0 * 50
let t_step = seq_step
let t_settle = 20e-9
let psd_f = 100e6
let psd_windows = 64
let psd_win = 10e-9
let vlo = vector(1)
let e_dev2 = vector(1)
let n_bal = vector(1)
let n_off = vector(1)
let z2 = vector(1)
let g11 = vector(1)
let g09 = vector(1)
let sat_m = vector(1)
let sat_m[0] = 10
let d09 = vector(1)
let d11 = vector(1)
let h09 = vector(1)
let h11 = vector(1)

* state with LP on
op
let vlo[0] = v(xdut.vlo)
alter vgp dc = vlo
alter vgn dc = vlo
op
let vlo[0] = v(xdut.vlo)
alter vgp dc = vlo + 0.3
alter vgn dc = vlo - 0.3
op
let q_m = @m.xdut.xq1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xq1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
if q_m < sat_m
  let sat_m[0] = q_m
end
let q_m = @m.xdut.xq3.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xq3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
if q_m < sat_m
  let sat_m[0] = q_m
end
* ngspice 45 refuses .noise under KLU, so Sparse is set for each one
option sparse
noise v(ifp, ifn) vrf lin 3 0.9e9 1.1e9 1
option klu
setplot previous
let h2 = (onoise_spectrum / inoise_spectrum) * (onoise_spectrum / inoise_spectrum)
let e_in2 = inoise_spectrum * inoise_spectrum
let e_src2 = onoise_rrf * onoise_rrf / h2
let d09[0] = e_in2[0] - e_src2[0]
let d11[0] = e_in2[2] - e_src2[2]
let h09[0] = h2[0]
let h11[0] = h2[2]

* both pairs on
alter vgp dc = vlo
alter vgn dc = vlo
op
let q_m = @m.xdut.xq1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xq1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
if q_m < sat_m
  let sat_m[0] = q_m
end
let q_m = @m.xdut.xq2.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xq2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
if q_m < sat_m
  let sat_m[0] = q_m
end
let q_m = @m.xdut.xq3.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xq3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
if q_m < sat_m
  let sat_m[0] = q_m
end
let q_m = @m.xdut.xq4.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xq4.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
if q_m < sat_m
  let sat_m[0] = q_m
end
option sparse
noise v(ifp, ifn) vrf lin 2 100e6 110e6 1
option klu
setplot previous
let n_bal[0] = onoise_spectrum[0] * onoise_spectrum[0]

* quad off, and the IF's differential impedance
alter vgp dc = vlo - 1.5
alter vgn dc = vlo - 1.5
op
option sparse
noise v(ifp, ifn) vrf lin 2 100e6 110e6 1
option klu
setplot previous
let n_off[0] = onoise_spectrum[0] * onoise_spectrum[0]
option sparse
noise v(ifp, ifn) vrf lin 3 0.9e9 1.1e9 1
option klu
setplot previous
let n3 = onoise_spectrum * onoise_spectrum
let e_dev2[0] = (d09 - n3[0] / h09 + d11 - n3[2] / h11) / 2
alter @vrf[acmag] = 0
alter @iz[acmag] = 1
ac lin 2 100e6 110e6
let zv = v(ifp, ifn)
let z2[0] = mean(abs(zv) * abs(zv))
setplot const

* conversion of each sideband, gates released
alterparam r_force = 1e12
alterparam a_tone = 0.02
alterparam f_tone = 1.1e9
reset
tran $&t_step 30n 20n $&t_step
linearize
let g11[0] = dft_amp(v(ifp) - v(ifn), time, 100e6) / 0.02
alterparam f_tone = 0.9e9
reset
tran $&t_step 30n 20n $&t_step
linearize
let g09[0] = dft_amp(v(ifp) - v(ifn), time, 100e6) / 0.02
setplot const

* noise record
let roll = sin(pi * 1e9 * t_step) / (pi * 1e9 * t_step)
let na_v = sqrt((es2 + e_dev2) / (2 * t_step)) / (roll * roll)
let nb_v = sqrt(n_off / z2 / (2 * t_step))
alterparam a_tone = 0
alterparam na = $&na_v
alterparam nb = $&nb_v
reset
save v(ifp) v(ifn) i(vdd) v(xdut.lo_gp) v(xdut.lo_gn)
let t_stop = t_settle + psd_windows * psd_win
tran $&t_step $&t_stop $&t_settle $&t_step
linearize
let tif = time
let vif = v(ifp) - v(ifn)
let vgd = v(xdut.lo_gp) - v(xdut.lo_gn)
let f_on = mean(abs(vgd) lt v_steer)
let seq_ok = t_stop le seq_stop + t_step / 2
let idd_ma = -1e3 * mean(i(vdd))
.endc
"}
C {devices/code.sym} 400 1300 0 0 {name=psd only_toplevel=false value="tcleval(.include [abs_sym_path noise_psd.spice])"}
C {devices/code_shown.sym} 400 1400 0 0 {name=report only_toplevel=false value="
.control
let n_src = es2 * (g11 * g11 + g09 * g09)
let n_quad = n_bal - n_off
let n_quad = n_quad + (n_quad lt 0) * (0 - n_quad)
let n_if = psd + f_on * n_quad
let nf_dsb_db = 10 * log10(n_if / n_src)
let e_dev_nv = 1e9 * sqrt(e_dev2)
let n_off_nv = 1e9 * sqrt(n_off)
let n_quad_nv = 1e9 * sqrt(n_quad)
let psd_nv = 1e9 * sqrt(psd)
let g11_db = 20 * log10(g11)
let sat_margin_mv = 1e3 * sat_m
let g09_db = 20 * log10(g09)
echo e_dev_nv = $&e_dev_nv
echo n_off_nv = $&n_off_nv
echo n_quad_nv = $&n_quad_nv
echo f_on = $&f_on
echo g11_db = $&g11_db
echo g09_db = $&g09_db
echo psd_nv = $&psd_nv
echo idd_ma = $&idd_ma
echo sat_margin_mv = $&sat_margin_mv
if seq_ok
  if sat_m > 0
    echo nf_dsb_db = $&nf_dsb_db
  end
else
  echo the record runs past the noise sequences, so no noise figure
end
.endc
"}
