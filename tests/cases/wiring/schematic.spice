* The cells of bench conv
*------------------------------------------------------------------------------
* schematic.spice  Block netlist headed as the schematic
*------------------------------------------------------------------------------
* micromixer
.subckt micromixer RF LOP LON IFP IFN VDD VSS
.ends
