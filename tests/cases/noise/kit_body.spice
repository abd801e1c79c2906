* kit_body: noise of one kit xhigh_po resistor
*------------------------------------------------------------------------------
* kit_body.spice  .noise of the kit's xhigh_po resistor against 4kTR
*------------------------------------------------------------------------------
* The test writes the kit's library line in place of KIT_LIB. One
* res_xhigh_po_5p73 of l = 2.09, the block's unit, sits between OUT and
* ground, fed 1 uA through a 1 Gohm source, so v(out) in uV is its value
* in ohm. The kit draws the body as a resistor whose value is an
* expression of its own voltage, which ngspice turns into a behavioural
* source without noise; only the two head resistors are left noisy.

KIT_LIB
.temp 27
.option klu

V1  in  0  dc 0 ac 1
R1  in  out 1e9
Ib  0   out dc 1u
XR  out 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=2.09

.control
let r_kit = vector(1)
let n_kit = vector(1)
op
let r_kit[0] = v(out) / 1e-6
* ngspice 45 refuses .noise under KLU, so Sparse is set for it alone
option sparse
noise v(out) V1 lin 2 100e6 110e6 1
option klu
setplot previous
let n_kit[0] = onoise_spectrum[0] * onoise_spectrum[0]
setplot const
echo r_kit = $&r_kit
echo n_kit = $&n_kit
.endc

.end
