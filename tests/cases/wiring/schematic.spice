* The cells of bench conv
* micromixer
.subckt micromixer RF LOP LON IFP IFN VDD VSS
.ends
