* white: known white noise through the IF noise reading
*------------------------------------------------------------------------------
* white.spice  Noise reading of a white source of set density
*------------------------------------------------------------------------------
* Run from the project's root, which the includes are relative to. The
* test writes a unit Gaussian sequence from noise_seq.tcl in place of SEQ,
* and the number of windows in place of 64. The source is that sequence
* times na, a sample every nt, the largest transient step, so its
* one-sided density is 2 na^2 nt sinc^4(f nt), 1e-16 V^2/Hz for na = 1 mV
* and nt = 50 ps, less 0.0014 dB at 100 MHz. The record is the noise
* bench's: 64 windows of 10 ns after 20 ns.

.option klu
.param na = 1e-3
.include SEQ
Bn ifp 0 v = {na} * v(ue)
Rifp ifp 0 1k
Vifn ifn 0 dc 0
Rifn ifn 0 1k

.include benches/if_dft.spice

.control
let psd_f = 100e6
let psd_windows = 64
let psd_win = 10e-9
let t_step = 50e-12
let t_settle = 20e-9
let t_stop = t_settle + psd_windows * psd_win
tran $&t_step $&t_stop $&t_settle $&t_step
linearize
let tif = time
let vif = v(ifp) - v(ifn)
.endc

.include benches/noise_psd.spice

.control
echo psd = $&psd
.endc

.end
