*------------------------------------------------------------------------------
* route_min.spice  Shielded differential route test cell, min size
*------------------------------------------------------------------------------

* The wiring of P, N and the shield S holds no device; a 2 um probe MIM
* from each line to the shield gives LVS one on every net.
.subckt route_min P N S VSS
XCP S P sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCN S N sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends
