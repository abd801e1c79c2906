* negative_load: LO pins of negative resistance
*------------------------------------------------------------------------------
* negative_load.spice  LO pins that deliver power in both modes
*------------------------------------------------------------------------------
* Each pin has -40 ohm to VSS and 200 ohm between the pins. In common mode
* a pin reads -40 ohm, and in differential mode -40 || 100 = -66.67 ohm.

.subckt micromixer RF LOP LON IFP IFN VDD VSS
Rlop LOP VSS -40
Rlon LON VSS -40
Rpins LOP LON 200
Rrf RF VSS 50
Rifp IFP VDD 1k
Rifn IFN VDD 1k
.ends
