v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p6 lab=RF}
C {devices/iopin.sym} -400 -560 0 0 {name=p7 lab=LOP}
C {devices/iopin.sym} -400 -520 0 0 {name=p8 lab=LON}
C {devices/iopin.sym} -400 -480 0 0 {name=p9 lab=IFP}
C {devices/iopin.sym} -400 -440 0 0 {name=p10 lab=IFN}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=Q1
L="tcleval($l_n)"
W="tcleval($w_q)"
nf="tcleval($nf_q)"
mult=1
ad="tcleval($ad_q)" as="tcleval($as_q)" pd="tcleval($pd_q)" ps="tcleval($ps_q)" nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l14 lab=IFP}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l15 lab=lo_gp}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l16 lab=TA}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 -400 0 0 {name=Q2
L="tcleval($l_n)"
W="tcleval($w_q)"
nf="tcleval($nf_q)"
mult=1
ad="tcleval($ad_q)" as="tcleval($as_q)" pd="tcleval($pd_q)" ps="tcleval($ps_q)" nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 170 -430 0 0 {name=l19 lab=IFN}
C {devices/lab_pin.sym} 130 -400 0 0 {name=l20 lab=lo_gn}
C {devices/lab_pin.sym} 170 -370 0 0 {name=l21 lab=TA}
C {devices/lab_pin.sym} 170 -400 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=Q3
L="tcleval($l_n)"
W="tcleval($w_q)"
nf="tcleval($nf_q)"
mult=1
ad="tcleval($ad_q)" as="tcleval($as_q)" pd="tcleval($pd_q)" ps="tcleval($ps_q)" nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l24 lab=IFN}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l25 lab=lo_gp}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l26 lab=TB}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -400 0 0 {name=Q4
L="tcleval($l_n)"
W="tcleval($w_q)"
nf="tcleval($nf_q)"
mult=1
ad="tcleval($ad_q)" as="tcleval($as_q)" pd="tcleval($pd_q)" ps="tcleval($ps_q)" nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 470 -430 0 0 {name=l29 lab=IFP}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l30 lab=lo_gn}
C {devices/lab_pin.sym} 470 -370 0 0 {name=l31 lab=TB}
C {devices/lab_pin.sym} 470 -400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=M2C
L="tcleval($l_n)"
W="tcleval($w_in)"
nf="tcleval($nf_in)"
mult=1
ad="tcleval($ad_in)" as="tcleval($as_in)" pd="tcleval($pd_in)" ps="tcleval($ps_in)" nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l34 lab=TA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l35 lab=VB3}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l36 lab=S2C}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=M3
L="tcleval($l_n)"
W="tcleval($w_cg)"
nf="tcleval($nf_cg)"
mult=1
ad="tcleval($ad_cg)" as="tcleval($as_cg)" pd="tcleval($pd_cg)" ps="tcleval($ps_cg)" nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l39 lab=TB}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l40 lab=VB3}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l41 lab=S3}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M2
L="tcleval($l_n)"
W="tcleval($w_in)"
nf="tcleval($nf_in)"
mult=1
ad="tcleval($ad_in)" as="tcleval($as_in)" pd="tcleval($pd_in)" ps="tcleval($ps_in)" nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l44 lab=D2}
C {devices/lab_pin.sym} -20 100 0 0 {name=l45 lab=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l46 lab=S2}
C {devices/lab_pin.sym} 20 100 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=M1
L="tcleval($l_n)"
W="tcleval($w_in)"
nf="tcleval($nf_in)"
mult=1
ad="tcleval($ad_in)" as="tcleval($as_in)" pd="tcleval($pd_in)" ps="tcleval($ps_in)" nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l49 lab=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l50 lab=X}
C {devices/lab_pin.sym} 320 130 0 0 {name=l51 lab=S1}
C {devices/lab_pin.sym} 320 100 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -200 0 0 {name=M3R
L="tcleval($l_n)"
W="tcleval($w_rep)"
nf="tcleval($nf_rep)"
mult=1
ad="tcleval($ad_rep)" as="tcleval($as_rep)" pd="tcleval($pd_rep)" ps="tcleval($ps_rep)" nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l54 lab=VB3}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l55 lab=VB3}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l56 lab=S3R}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=M1R
L="tcleval($l_n)"
W="tcleval($w_rep)"
nf="tcleval($nf_rep)"
mult=1
ad="tcleval($ad_rep)" as="tcleval($as_rep)" pd="tcleval($pd_rep)" ps="tcleval($ps_rep)" nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l59 lab=XR}
C {devices/lab_pin.sym} 680 100 0 0 {name=l60 lab=XR}
C {devices/lab_pin.sym} 720 130 0 0 {name=l61 lab=S1R}
C {devices/lab_pin.sym} 720 100 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -50 0 0 {name=R2C[15:0]
L="tcleval($r_l)"
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l64 lab=S2C}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l65 lab=D2}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -50 0 0 {name=R3[15:0]
L="tcleval($r_l)"
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l68 lab=S3}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l69 lab=X}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 250 0 0 {name=R2[15:0]
L="tcleval($r_l)"
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l72 lab=S2}
C {devices/lab_pin.sym} 0 280 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 250 0 0 {name=R1[15:0]
L="tcleval($r_l)"
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l76 lab=S1}
C {devices/lab_pin.sym} 300 280 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 280 250 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -50 0 0 {name=RR3[1:0]
L="tcleval($rrep_l)"
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l80 lab=S3R}
C {devices/lab_pin.sym} 700 -20 0 0 {name=l81 lab=XR}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 250 0 0 {name=RR1[1:0]
L="tcleval($rrep_l)"
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 220 0 0 {name=l84 lab=S1R}
C {devices/lab_pin.sym} 700 280 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 680 250 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 -600 0 0 {name=RLP[1:0]
L="tcleval($rl_l)"
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l89 lab=IFP}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 300 -600 0 0 {name=RLN[1:0]
L="tcleval($rl_l)"
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l93 lab=IFN}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 -600 0 0 {name=RBT[13:0]
L="tcleval($rbt_l)"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -630 0 0 {name=l96 lab=VDD*7,rbt_m[6:0]}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l97 lab=rbt_m[6:0],VLO*7}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 -400 0 0 {name=RBB[9:0]
L="tcleval($rbb_l)"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l100 lab=VLO*5,rbb_m[4:0]}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l101 lab=rbb_m[4:0],VB3*5}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1100 -400 0 0 {name=RGP[1:0]
L="tcleval($rg_l)"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=l104 lab=VLO,rgp_m}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=l105 lab=rgp_m,lo_gp}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1250 -400 0 0 {name=RGN[1:0]
L="tcleval($rg_l)"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1250 -430 0 0 {name=l108 lab=VLO,rgn_m}
C {devices/lab_pin.sym} 1250 -370 0 0 {name=l109 lab=rgn_m,lo_gn}
C {devices/lab_pin.sym} 1230 -400 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=CDC[10:0]
model=cap_mim_m3_1
W="tcleval($mim_w)"
L="tcleval($mim_l)"
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 0 {name=l112 lab=X}
C {devices/lab_pin.sym} 500 130 0 0 {name=l113 lab=RF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -200 0 0 {name=CLP[2:0]
model=cap_mim_m3_1
W="tcleval($mim_w)"
L="tcleval($mim_l)"
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l115 lab=lo_gp}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l116 lab=lo_rp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -200 0 0 {name=CLN[2:0]
model=cap_mim_m3_1
W="tcleval($mim_w)"
L="tcleval($mim_l)"
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1250 -230 0 0 {name=l118 lab=lo_gn}
C {devices/lab_pin.sym} 1250 -170 0 0 {name=l119 lab=lo_rn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CB3[1:0]
model=cap_mim_m3_1
W="tcleval($mim_w)"
L="tcleval($mim_l)"
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l121 lab=VB3}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CVLO[1:0]
model=cap_mim_m3_1
W="tcleval($mim_w)"
L="tcleval($mim_l)"
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l124 lab=VLO}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1400 -200 0 0 {name=RLOP[7:0]
L="tcleval($rlo_l)"
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l126 lab=lo_rp}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l127 lab=LOP}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1550 -200 0 0 {name=RLON[7:0]
L="tcleval($rlo_l)"
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1550 -230 0 0 {name=l129 lab=lo_rn}
C {devices/lab_pin.sym} 1550 -170 0 0 {name=l130 lab=LON}
C {devices/lab_pin.sym} 1530 -200 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1300 -600 0 0 {name=RT[1:0]
L="tcleval($rt_l)"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -630 0 0 {name=l140 lab=TA}
C {devices/lab_pin.sym} 1300 -570 0 0 {name=l141 lab=nt}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -450 0 0 {name=CT
model=cap_mim_m3_1
W="tcleval($mim_w)"
L="tcleval($mim_l)"
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -480 0 0 {name=l143 lab=nt}
C {devices/lab_pin.sym} 1300 -420 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -600 0 0 {name=CIFA
model=cap_mim_m3_1
W="tcleval($cif_w)"
L="tcleval($cif_l)"
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -630 0 0 {name=l145 lab=IFP}
C {devices/lab_pin.sym} 1500 -570 0 0 {name=l146 lab=IFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -600 0 0 {name=CIFB
model=cap_mim_m3_1
W="tcleval($cif_w)"
L="tcleval($cif_l)"
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600 -630 0 0 {name=l147 lab=IFN}
C {devices/lab_pin.sym} 1600 -570 0 0 {name=l148 lab=IFP}
