* known_load: resistor network in place of the micromixer
*------------------------------------------------------------------------------
* known_load.spice  LO pins on a resistor network of known impedance
*------------------------------------------------------------------------------
* Each LO pin has 100 ohm to VSS and 200 ohm between the pins. In common
* mode the 200 ohm carries no current, so a pin reads 100 ohm. In
* differential mode the 200 ohm is 100 ohm to the midpoint, so a pin
* reads 100 || 100 = 50 ohm.

.subckt micromixer RF LOP LON IFP IFN VDD VSS
Rlop LOP VSS 100
Rlon LON VSS 100
Rpins LOP LON 200
Rrf RF VSS 50
Rifp IFP VDD 1k
Rifn IFN VDD 1k
.ends
