*------------------------------------------------------------------------------
* mirror_rep.spice  Input pair M1 and M2 with the replica M1R
*------------------------------------------------------------------------------

* The junction areas are the block's M1 and M2 (16 fingers, W = 120 um) and
* M1R (2 fingers) a finger, so that the extracted cell adds only its wiring.
.subckt mirror_rep G DO SR SO GR RS B VDD VSS
XR G G SR B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
+ ad=1.0875 as=1.223438 pd=7.79 ps=8.76375
XO DO G SO B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=16
+ ad=1.0875 as=1.223438 pd=7.79 ps=8.76375
XP GR GR RS B sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=2
+ ad=1.0875 as=2.175 pd=7.79 ps=15.58
.ends
