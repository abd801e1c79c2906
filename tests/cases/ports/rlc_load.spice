* rlc_load: series R-L-C loads in place of the micromixer's ports
*------------------------------------------------------------------------------
* rlc_load.spice  Known port impedances for the ports bench
*------------------------------------------------------------------------------
* LOP and LON each end in rlo + 0.1 nH + 100 pF to ground, series-resonant
* at 1.59 GHz with a low Q. Two halves of rx join LOP to LON through a
* centre that rcm ties to ground: the differential mode sees rx / 2 from
* each pin, the common mode rx / 2 + 2 rcm. RF ends in rrf + 2 nH + 2 pF,
* and a behavioural conductance adds 100 ohm from RF to ground while the
* gate difference times pol is above zero, so one quad state sees it and
* the other not. VLO is 1 V and the gate nets end in 1 kohm, so the
* bench's forcing works as on the block.

.subckt micromixer RF LOP LON IFP IFN VDD VSS
.param rlo = 20
.param rrf = 30
.param rx = 1e9
.param rcm = 1e12
.param pol = 1

*------------------------------------------------------------------ LO pins ----
Rlp  LOP alp {rlo}
Llp  alp blp 0.1n
Clp  blp VSS 100p
Rln  LON aln {rlo}
Lln  aln bln 0.1n
Cln  bln VSS 100p
Rxa  LOP mid {rx / 2}
Rxb  mid LON {rx / 2}
Rcm  mid VSS {rcm}

*--------------------------------------------------------------------- RF ----
Rr   RF  ar  {rrf}
Lr   ar  br  2n
Cr   br  VSS 2p
Bsh  RF  VSS i = v(RF) * (pol * v(lo_gp, lo_gn) > 0 ? 0.01 : 0)

*------------------------------------------------------------- inner nets ----
Vvlo vlo  VSS 1
Rgp  lo_gp VSS 1k
Rgn  lo_gn VSS 1k

*------------------------------------------------------------ IF, supply ----
Rifp IFP VSS 1k
Rifn IFN VSS 1k
Rdd  VDD VSS 1k
.ends
