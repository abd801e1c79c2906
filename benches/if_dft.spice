* if_dft: single-bin DFT of the IF window
*------------------------------------------------------------------------------
* if_dft.spice  IF amplitudes by single-bin DFT over the window
*------------------------------------------------------------------------------
* Defines dft_amp(sig, tim, fr), the amplitude at fr of the signal sig over
* the time points tim of a linearized window. The window holds a whole
* number of periods of every frequency read, so its last point, a period
* after the first, is dropped. Amplitudes are floored at 1 nV. Included
* ahead of the control blocks that call it.

.control
define dft_head(sig) sig[0, length(sig) - 2]
define dft_re(sig, tim, fr) mean(dft_head(sig) * cos(2 * pi * fr * (dft_head(tim) - tim[0])))
define dft_im(sig, tim, fr) mean(dft_head(sig) * sin(2 * pi * fr * (dft_head(tim) - tim[0])))
define dft_mag(sig, tim, fr) 2 * sqrt(dft_re(sig, tim, fr) * dft_re(sig, tim, fr) + dft_im(sig, tim, fr) * dft_im(sig, tim, fr))
define dft_amp(sig, tim, fr) dft_mag(sig, tim, fr) + (dft_mag(sig, tim, fr) lt 1e-9) * (1e-9 - dft_mag(sig, tim, fr))
.endc
