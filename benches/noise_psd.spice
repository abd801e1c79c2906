* noise_psd: noise density of the IF record by single-bin DFT
*------------------------------------------------------------------------------
* noise_psd.spice  One-sided noise density of a record at one frequency
*------------------------------------------------------------------------------
* Included after a control block that leaves a linearized record as the
* vectors tif and vif and the vectors psd_f (Hz), psd_windows and psd_win
* (s), and after if_dft.spice. The record is cut into psd_windows windows
* of psd_win, each a whole number of periods of psd_f. The single-bin
* amplitude a of white noise of density S over a window T has a mean square
* of 2 S / T, so S is the mean of a^2 over the windows times T / 2. The
* result is left in psd; a record of fewer than two points a window leaves
* psd unset, so nothing after it prints a figure.

.control
let psd_n = floor((length(tif) - 1) / psd_windows)
if psd_n < 2
  echo noise_psd: the record is too short for its windows, so no density
else
  let psd_sum = 0
  let psd_k = 0
  repeat $&psd_windows
    let psd_i0 = psd_k * psd_n
    let psd_i1 = psd_i0 + psd_n
    let psd_tw = tif[psd_i0,psd_i1]
    let psd_vw = vif[psd_i0,psd_i1]
    let psd_a = dft_amp(psd_vw, psd_tw, psd_f)
    let psd_sum = psd_sum + psd_a * psd_a
    let psd_k = psd_k + 1
  end
  let psd = psd_sum / psd_windows * psd_win / 2
end
.endc
