* rmix: resistor-only mixer in place of the micromixer
*------------------------------------------------------------------------------
* rmix.spice  Noiseless multiplier between a 50 ohm input and two IF resistors
*------------------------------------------------------------------------------
* The only noisy parts are Rin at RF and Rop, Ron at the IF, at 27 C
* (300.15 K), so the noise bench's static readings are known by hand:
*   e_dev2  Rin referred to the source EMF, 4 k T Rrf^2 / Rin
*           = 4 x 1.380649e-23 x 300.15 x 50 = 8.28804e-19 V^2/Hz
*   n_off   Rop and Ron, each low-passed by its 1 pF of the bench,
*           2 x 4 k T Ro / (1 + (w Ro C)^2) at 100 MHz and Ro = 200 ohm:
*           6.63043e-18 / 1.015791 = 6.52735e-18 V^2/Hz
*   n_quad  zero, as nothing depends on the gate state
* The multiplier takes the gate difference lo_gp - lo_gn, so the static
* states of the bench set its gain; in the transient the gates follow LOP
* and LON through 1 kohm. The test drops the bench's body injectors, which
* stand for kit resistors this model does not hold, and ties VLO to ground.
* Four level-1 devices named as the block's quad sit on their own nets for
* the bench's triode guard: gates on lo_gp and lo_gn, drains held at vq.
* With the gates forced to +/-0.3 V through 1 ohm against the 1 kohm from
* LOP and LON, an on device has vgs = 0.2997 V and vdsat = vgs - vto =
* 0.1997 V, so its margin is vq - 0.1997 V: +50.3 mV at vq = 0.25 V and
* -49.7 mV at vq = 0.15 V. The noise figure of the transient is then
* 10 log10(1 + (e_dev2 G + n_off) / (es2 G)), G = g11^2 + g09^2 as the run
* reads them and es2 = 4 k 290 50.

.subckt micromixer RF LOP LON IFP IFN VDD VSS
.param k = 10
.param ro = 200
.param vq = 0.25

*------------------------------------------------------------------ ports ----
Rin  RF  VSS 50
Rlop LOP VSS 50
Rlon LON VSS 50
Rgp  LOP lo_gp 1k
Rgn  LON lo_gn 1k

*--------------------------------------------------------------------- IF ----
Bifp eifp VSS v = 0.5 * k * v(RF, VSS) * v(lo_gp, lo_gn)
Bifn eifn VSS v = -0.5 * k * v(RF, VSS) * v(lo_gp, lo_gn)
Rop  eifp IFP {ro}
Ron  eifn IFN {ro}

*---------------------------------------------------------- internal nets ----
Vvlo vlo VSS 0

*--------------------------------------------------------------- switches ----
XQ1 dq lo_gp VSS rmix_sw
XQ2 dq lo_gn VSS rmix_sw
XQ3 dq lo_gp VSS rmix_sw
XQ4 dq lo_gn VSS rmix_sw
Vdq dq VSS {vq}

*----------------------------------------------------------------- supply ----
Bdd  VDD VSS i = 1e-3
.ends

.subckt rmix_sw d g s
Msky130_fd_pr__nfet_g5v0d10v5 d g s s rmix_n
.model rmix_n nmos level=1 vto=0.1 kp=2e-5
.ends
