* power_mixer: mixer whose distortion grows at a set slope
*------------------------------------------------------------------------------
* power_mixer.spice  Ideal mixer with an x abs(x)^(deg - 1) term
*------------------------------------------------------------------------------
* IF = k (x + b x abs(x)^(deg - 1)) v(LOP, LON). The added term is odd, so
* it puts products at 90 and 120 MHz, and it is homogeneous of degree deg,
* so with two equal tones every product it makes grows at exactly deg
* dB/dB. The IIP3 reading must refuse a slope outside 3 +/- 0.3 dB/dB.

.subckt micromixer RF LOP LON IFP IFN VDD VSS
.param k = 10
.param b = -1
.param deg = 2

*------------------------------------------------------------------ ports ----
Rrf  RF  VSS 50
Rlop LOP VSS 50
Rlon LON VSS 50

*--------------------------------------------------------------------- IF ----
Bifp IFP VSS v = 0.5 * k * (v(RF, VSS) + b * v(RF, VSS) * pow(abs(v(RF, VSS)) + 1e-30, deg - 1)) * v(LOP, LON)
Bifn IFN VSS v = -0.5 * k * (v(RF, VSS) + b * v(RF, VSS) * pow(abs(v(RF, VSS)) + 1e-30, deg - 1)) * v(LOP, LON)

*----------------------------------------------------------------- supply ----
Rdd  VDD VSS 1k
.ends
