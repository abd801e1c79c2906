* The cells of bench conv
* mixer
.subckt micromixer RF LOP LON IFP IFN VDD VSS
.ends
