* switch_mixer: ideal switching mixer in place of the micromixer
*------------------------------------------------------------------------------
* switch_mixer.spice  Ideal switching mixer in place of the micromixer
*------------------------------------------------------------------------------
* The RF voltage is commutated by the sign of the LO, as in a quad driven
* hard, so the IF does not depend on the LO level.

.subckt micromixer RF LOP LON IFP IFN VDD VSS

*------------------------------------------------------------------ ports ----
Rrf  RF  VSS 50
Rlop LOP VSS 50
Rlon LON VSS 50

*--------------------------------------------------------------------- IF ----
Bifp IFP VSS v = 0.5 * v(RF, VSS) * sgn(v(LOP, LON))
Bifn IFN VSS v = -0.5 * v(RF, VSS) * sgn(v(LOP, LON))

*----------------------------------------------------------------- supply ----
Idd  VDD VSS 2.5m
.ends
