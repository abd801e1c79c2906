#------------------------------------------------------------------------------
# targets.tcl  Micromixer sizing targets
#------------------------------------------------------------------------------

#------------------------------------------------------------------ ports ----
set rs_ohm          50
set f_rf_hz         1.1e9
set f_lo_hz         1.0e9
set f_if_hz         100e6
set band_hz         {0.8e9 1.4e9}
set c_if_f          1e-12
set p_lo_dbm        0
set z_lo_ohm        50

#------------------------------------------------------------------- rows ----
set gain_db         8
set gain_margin_db  3
set vdd_v           3.3
set idd_max_ma      8
set idd_margin      0.15
set lo_if_db_max    -35
set s11_db_max      -10

#---------------------------------------------------------------- choices ----
set i_tail_a        2.0e-3
set gmid_in         5
# input resistance at typ that r is solved for
set zin_re_ohm      50
set replica_k       8
set steer_on        0.95
set steer_margin    2
set cc_ratio        6
# VLO window held at a swing 25 % high: LO power up to 2 dB over 0 dBm
set lo_swing_margin 0.25
set cb3_ratio       20
set cb_lo_units     2
set dc_block_frac   0.2
set sat_margin_v    0.1
set sigma_k         2
set rg_ohm          10e3
# in series with each LO pin: the quad's gates present a negative real part
# in common mode above 1.9 GHz (-53 ohm at 3.7 GHz), which the lossless
# balun's purely reactive common mode cannot damp
set rlo_ohm         100

#------------------------------------------------------------ calibration ----
# Layout allowance at the RF pin: the DC block's metal3 bottom plate
# (0.18 pF with edges) and 0.05 pF of routing, as the benches carry it
set c_rf_allow_f    0.23e-12
# Layout allowance at X by the net it faces, from the extracted input pair
# at 24 fingers (mirror_block, gate contacts at both ends): the
# mirror_gate_c bench at typ with no current, extracted less schematic.
# S1 and S2 are the sources of M1 and M2, D2 is M2's drain.
set c_x_allow_f     {gnd 24.2e-15 s1 49.7e-15 s2 34.2e-15 d2 34.6e-15}
set c_x_allow_nf    24
# Measured on the schematic at typ with gmid_in 8 (RL 363 ohm, 18 quad
# fingers): the conv bench read 11.05 dB where the static gain model gives
# 12.94 dB, and the lo bench read 0.348 V at the gates, which the model
# gives with 1.83 times the table's Cgg of the balanced quad. With gmid_in
# 6 the same factors predict the gain 0.23 dB under the bench and the
# swing 0.3 % over it.
set gain_cal_db     -1.9
set cg_cal          1.8
# MIM units across IFP and IFN, half with the top plate on each pin: a pole
# near 230 MHz for the differential IF, which takes about 5 dB off the LO
# feedthrough at 1 GHz and leaves the random part of the tails' imbalance
# inside the -35 dB row
set cif_units       2
set cif_side_um     10

#------------------------------------------------------------- tails at 2LO ----
# Measured on the schematic at typ without the trim (feedthru bench, device
# currents read at 2 GHz by single-bin DFT): the channel admittance into TA
# is ya_cal times M2C's gds (0.232 - j0.134 mS against 0.731 mS from the
# table), and the feedthrough read -38.83 dB with the tails equal to
# 0.2 uA at DC, which the model gives with k_2lo on a ripple of 4/(3 pi)
# of the gate swing (0.158 V modelled, 0.127 V read)
set ya_cal          {0.32 -0.18}
set k_2lo           0.242
set res_rt          {w 1.41 lmin 2.0}
set ct_units        1
# unequal source returns of M1 and M2 (ohm), none on the schematic
set return_ohm      0
# median of the largest of 30 normal deviates
set k_30            2.27

set mim_side_um     30
set finger_w_um     7.5
set l_um            0.5

# resistor units: kind, width variant and least unit length (um); xhigh_po
# where no kind is named. r is about 14 ohm, which takes 56 xhigh_po units
# in parallel and 13 of high_po (design review, row SR12).
set res_r           {kind high_po w 5.73 lmin 2.0}
set res_rl          {w 5.73 lmin 2.0}
set res_rb          {w 1.41 lmin 2.0}
set res_rg          {w 0.69 lmin 2.0}
set res_rlo         {w 5.73 lmin 2.0}
set res_lmax_um     40
