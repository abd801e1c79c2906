* poly_mixer: cubic polynomial mixer in place of the micromixer
*------------------------------------------------------------------------------
* poly_mixer.spice  Ideal mixer with a cubic term of known ratio
*------------------------------------------------------------------------------
* IF = k (a1 x + a3 x^3) v(LOP, LON), with x the RF pin voltage. RF is
* terminated in 50 ohm, so x is the available voltage. With a1 = 1 and
* a3 = -4.2165, abs(a1/a3) = 0.23716 V^2, and in available power at 50 ohm
*   IIP3   x^2 = 4/3 x 0.23716 = 0.31622 V^2   0.31622 / 100 = 3.1622 mW   5.000 dBm
*   P1dB   x^2 = 0.145 x 0.23716 = 0.034389 V^2               0.34389 mW  -4.636 dBm
* The parameters extra and f_extra add a term c x^3 cos(2 pi f_extra t)
* that lands one side's IM3 product in its bin a second time: at 1.03 GHz
* the 1.12 GHz product falls at 90 MHz, at 0.97 GHz the 1.09 GHz product
* falls at 120 MHz, and no other product of x^3 reaches a bin read.

.subckt micromixer RF LOP LON IFP IFN VDD VSS
.param k = 10
.param a1 = 1
.param a3 = -4.2165
.param extra = 0
.param f_extra = 1.03e9

*------------------------------------------------------------------ ports ----
Rrf  RF  VSS 50
Rlop LOP VSS 50
Rlon LON VSS 50

*--------------------------------------------------------------------- IF ----
Bifp IFP VSS v = 0.5 * k * ((a1 * v(RF, VSS) + a3 * v(RF, VSS) * v(RF, VSS) * v(RF, VSS)) * v(LOP, LON)
+    + extra * v(RF, VSS) * v(RF, VSS) * v(RF, VSS) * cos(2 * pi * f_extra * time))
Bifn IFN VSS v = -0.5 * k * ((a1 * v(RF, VSS) + a3 * v(RF, VSS) * v(RF, VSS) * v(RF, VSS)) * v(LOP, LON)
+    + extra * v(RF, VSS) * v(RF, VSS) * v(RF, VSS) * cos(2 * pi * f_extra * time))

*----------------------------------------------------------------- supply ----
Rdd  VDD VSS 1k
.ends
