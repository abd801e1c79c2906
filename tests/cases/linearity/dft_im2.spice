* dft_im2: a 10 MHz tone beside a DC offset through the IF DFT
*------------------------------------------------------------------------------
* dft_im2.spice  IM2 bin reading with a DC offset between IFP and IFN
*------------------------------------------------------------------------------
* Run from the project's root, which the include is relative to. IFP holds
* v_dc and the tone, IFN nothing. Over a whole number of 100 ns the offset
* adds nothing to the 10 MHz bin. Over 50 ns it reads 2 v_dc 2/pi =
* 6.3662 mV for 5 mV, as a false IM2.

.option klu
.param v_dc   = 5e-3
.param v_tone = 1e-3

*---------------------------------------------------------------- sources ----
Vdc  ifp n1  dc {v_dc}
Vt   n1  0   dc 0 sin(0 {v_tone} 10e6 0 0 40)
Vifn ifn 0   dc 0
Rifp ifp 0   1k
Rifn ifn 0   1k

.include benches/if_dft.spice

*----------------------------------------------------------------- window ----
.control
let t_win = 100e-9
let t_step = 10e-12
let t_start = 20e-9
let t_stop = t_start + t_win
tran $&t_step $&t_stop $&t_start $&t_step
linearize
let tif = time
let vif = v(ifp) - v(ifn)
let a_im2 = dft_amp(vif, tif, 10e6)
echo a_im2 = $&a_im2
.endc

.end
