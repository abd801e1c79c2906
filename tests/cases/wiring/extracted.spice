* The cells of bench conv
* micromixer, extracted by Magic
.subckt micromixer RF LOP LON IFP IFN VDD VSS
.ends
