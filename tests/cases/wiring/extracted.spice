* The cells of bench conv
*------------------------------------------------------------------------------
* extracted.spice  Block netlist headed as an extraction
*------------------------------------------------------------------------------
* micromixer, extracted by Magic
.subckt micromixer RF LOP LON IFP IFN VDD VSS
.ends
