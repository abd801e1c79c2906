* poly2_mixer: mixer with a square term of known size
*------------------------------------------------------------------------------
* poly2_mixer.spice  Ideal mixer whose RF square leaks to the IF
*------------------------------------------------------------------------------
* IF = k a1 x v(LOP, LON) + b2 x^2 + v_off, with x the RF pin voltage on
* 50 ohm, so the available voltage. With the balun's 0.44721 V across the
* LO pins, a tone of amplitude A gives k a1 A 0.44721 / 2 = 2.2361 A at
* 100 or 110 MHz, and two of them give b2 A^2 at 10 MHz. The two are equal
* at A = 2.2361 / b2, which with b2 = 0.070711 is 31.623 V, 10 W or
* 40.00 dBm available. v_off is a DC offset between IFP and IFN.

.subckt micromixer RF LOP LON IFP IFN VDD VSS
.param k = 10
.param a1 = 1
.param b2 = 0.070711
.param v_off = 0

*------------------------------------------------------------------ ports ----
Rrf  RF  VSS 50
Rlop LOP VSS 50
Rlon LON VSS 50

*--------------------------------------------------------------------- IF ----
Bifp IFP VSS v = 0.5 * (k * a1 * v(RF, VSS) * v(LOP, LON) + b2 * v(RF, VSS) * v(RF, VSS) + v_off)
Bifn IFN VSS v = -0.5 * (k * a1 * v(RF, VSS) * v(LOP, LON) + b2 * v(RF, VSS) * v(RF, VSS) + v_off)

*----------------------------------------------------------------- supply ----
Rdd  VDD VSS 1k
.ends
