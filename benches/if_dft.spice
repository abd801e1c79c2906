* if_dft: single-bin DFT of the IF window
*------------------------------------------------------------------------------
* if_dft.spice  IF amplitudes by single-bin DFT over the window
*------------------------------------------------------------------------------
* Included after the bench's own .control block, which leaves the window of
* a linearized transient as the vectors tif (time) and vif (differential
* IF), and the variables f_if and f_rf. The window holds a whole number of
* periods of both, so its last point, a period after the first, is dropped.
* Amplitudes are floored at 1 nV.

.control
let dft_n = length(vif) - 1
let dft_t = tif[0,dft_n - 1] - tif[0]
let dft_v = vif[0,dft_n - 1]

let dft_w = 2 * pi * $f_if
let dft_c = mean(dft_v * cos(dft_w * dft_t))
let dft_s = mean(dft_v * sin(dft_w * dft_t))
let a_if = 2 * sqrt(dft_c * dft_c + dft_s * dft_s)
let a_if = a_if + (a_if lt 1e-9) * (1e-9 - a_if)

let dft_w = 2 * pi * $f_rf
let dft_c = mean(dft_v * cos(dft_w * dft_t))
let dft_s = mean(dft_v * sin(dft_w * dft_t))
let a_rf = 2 * sqrt(dft_c * dft_c + dft_s * dft_s)
let a_rf = a_rf + (a_rf lt 1e-9) * (1e-9 - a_rf)
.endc
