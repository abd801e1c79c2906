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
set gmid_in         10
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
set mim_side_um     30
set finger_w_um     7.5
set l_um            0.5

# resistor units: xhigh_po width variant and least unit length (um)
set res_r           {w 5.73 lmin 2.0}
set res_rl          {w 5.73 lmin 2.0}
set res_rb          {w 1.41 lmin 2.0}
set res_rg          {w 0.69 lmin 2.0}
set res_lmax_um     40
