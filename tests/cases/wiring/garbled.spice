* The cells of bench conv
*------------------------------------------------------------------------------
* garbled.spice  Block netlist with an unknown header
*------------------------------------------------------------------------------
* mixer
.subckt micromixer RF LOP LON IFP IFN VDD VSS
.ends
