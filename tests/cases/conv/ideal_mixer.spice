* ideal_mixer: ideal multiplier in place of the micromixer
*------------------------------------------------------------------------------
* ideal_mixer.spice  Ideal multiplier in place of the micromixer
*------------------------------------------------------------------------------
* Each port is terminated in 50 ohm to VSS, so the RF source and the balun
* see their match. The IF pair is driven stiffly and the 1 pF loads take no
* part. The supply current ramps so that the settling figure is not zero.

.subckt micromixer RF LOP LON IFP IFN VDD VSS
.param k = 10
.param g = 0.05

*------------------------------------------------------------------ ports ----
Rrf  RF  VSS 50
Rlop LOP VSS 50
Rlon LON VSS 50

*--------------------------------------------------------------------- IF ----
Bifp IFP VSS v = 0.5 * (k * v(RF, VSS) * v(LOP, LON) + g * v(RF, VSS))
Bifn IFN VSS v = -0.5 * (k * v(RF, VSS) * v(LOP, LON) + g * v(RF, VSS))

*----------------------------------------------------------------- supply ----
Bdd  VDD VSS i = 2.5e-3 + 1e3 * time
.ends
