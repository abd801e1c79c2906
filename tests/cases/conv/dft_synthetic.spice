* dft_synthetic: known tones through the IF DFT
*------------------------------------------------------------------------------
* dft_synthetic.spice  Known tones through the IF DFT
*------------------------------------------------------------------------------
* Run from the project's root, which the include is relative to. The tones
* carry phases of 30 and 60 degrees so that both DFT products are non-zero.

.option klu
.param v_dc   = 0.25
.param v_if   = 0.1
.param f_tone = 100e6
.param v_rf   = 0.05

*---------------------------------------------------------------- sources ----
Vdc  ifp n1  dc {v_dc}
Vif  n1  n2  dc 0 sin(0 {v_if} {f_tone} 0 0 30)
Vrf  n2  0   dc 0 sin(0 {v_rf} 1.1e9 0 0 60)
Vifn ifn 0   dc 0
Rifp ifp 0   1k
Rifn ifn 0   1k

.include benches/if_dft.spice

*----------------------------------------------------------------- window ----
.control
let t_step = 5e-12
tran $&t_step 60n 40n $&t_step
linearize

let n_all = length(time) - 1
let n_half = n_all / 2
let tif = time[n_half,n_all]
let vif = v(ifp)[n_half,n_all] - v(ifn)[n_half,n_all]
let a_if = dft_amp(vif, tif, 100e6)
let a_rf = dft_amp(vif, tif, 1.1e9)
.endc

*----------------------------------------------------------------- report ----
.control
echo a_if = $&a_if
echo a_rf = $&a_rf
.endc

.end
