#------------------------------------------------------------------------------
# sizing.tcl  Cases of the micromixer sizing script
#------------------------------------------------------------------------------

# Series r of the input match, worked out below each line:
#   a = b = 20, c = 1, rs = 50:  (20 + r) / 2 = 50, so r = 80
#   a = 10, b = 30, c = 1:       r^2 - 60 r - 1700 = 0, r = 30 + sqrt(2600)
#   a = b = 20, c = 1.2:         1.2 r^2 - 66 r - 1600 = 0,
#                                r = (66 + sqrt(12036)) / 2.4
#   a = b = 50, c = 1:           r = 2 rs - 50, so rs = 25 is the edge
set match_cases {
    match_equal        {20 20 1   50}    80.0
    match_unequal      {10 30 1   50}    80.99019514
    match_unequal_swap {30 10 1   50}    80.99019514
    match_body         {20 20 1.2 50}    73.21196
    match_edge_inside  {50 50 1   25.01} 0.02
    match_edge_past    {50 50 1   24.99} "no series r >= 0"
}

# Common part of VLO ranges, in both orders
set window_cases {
    window_order_a {{0.2 0.9} {0.4 0.7}} {0.4 0.7}
    window_order_b {{0.4 0.7} {0.2 0.9}} {0.4 0.7}
    window_crossed {{0.2 0.5} {0.6 0.9}} {0.6 0.5}
}

# Worst in-band S11 and the narrowest corner, in both orders
set worst_cases {
    worst_order_a {-14.0 -12.0} -12.0
    worst_order_b {-12.0 -14.0} -12.0
}
set tightest_cases {
    tightest_order_a {typ {2.0 3.0} ss {2.5 2.6}} ss
    tightest_order_b {ss {2.5 2.6} typ {2.0 3.0}} ss
}

# Targets one step inside and one step past each limit. The edges were
# found by runs of the sizing at commit time, with the LO swing of the
# balun model and the calibration of the targets. A gain target of
# 8.6 dB holds (the quad widened to 48 fingers) and 8.7 dB leaves no
# quad width that steers at the swing its own gate load allows. A tail of
# 2.08 mA gives 6.77 mA at ff_3v6_m40c and 2.09 mA gives 6.81 mA. The
# sized M1 and M3 alone give 42.4 ohm, so no r >= 0 reaches 42.3 ohm while
# 42.5 ohm needs 0.4 ohm. The worst predicted lo_if, the worst of 30
# samples at typ, is about -38.4 dB, and the worst in-band S11 -12.285 dB.
set target_cases {
    gain_inside      {gain_db 8.6}        ok
    gain_past        {gain_db 8.7}        "quad: no width"
    idd_inside       {i_tail_a 2.08e-3}   ok
    idd_past         {i_tail_a 2.09e-3}   "idd:"
    rs_inside        {zin_re_ohm 42.5}    ok
    rs_past          {zin_re_ohm 42.3}    "no series r >= 0"
    lo_if_inside     {lo_if_db_max -38.3} ok
    lo_if_past       {lo_if_db_max -38.5} "lo_if:"
    s11_inside       {s11_db_max -12.2}   ok
    s11_past         {s11_db_max -12.3}   "s11:"
    ya_cal_short     {ya_cal 0.32}        "must be two numbers"
    cif_units_odd    {cif_units 3}        "must be even"
    targets_no_key   {- rs_ohm}           "has no 'rs_ohm'"
    targets_nan      {rs_ohm fifty}       "is not a number"
    targets_garbled  {+ "set gain_db \{"} "does not parse"
}

# Tables with one line spoiled
set table_cases {
    table_unparsed   {+ "nfet typ 0.0 0.90 3.1 x 38.8 10.0 1.26 0.82 0.51"} "where a number belongs"
    table_unknown    {+ "fet typ 0.0 0.90"}                                 "not understood"
    table_short_row  {- "nfet typ 0.0 1.00 "}                               "incomplete"
}

# LO source and gate swing. A lossless balun matched at its input turns
# 0 dBm available from 50 ohm into a 100 ohm differential source with
# sqrt(8 x 1 mW x 100 ohm) = 0.8944 V peak open circuit, so one side's half
# is 0.4472 V behind 50 ohm. Into 3.6 pF of coupling and 0.6 pF of gate
# (Rg 1 Tohm) at 1 GHz: Zc = -j44.21 ohm, Zg = -j265.26 ohm, and
# 0.4472 x 265.26 / |50 - j309.47| = 0.4472 x 0.8461 = 0.3784 V. With
# 100 ohm in series with the pin: 0.4472 x 265.26 / |150 - j309.47| =
# 0.4472 x 0.7713 = 0.3449 V.
set lo_cases {
    lo_thevenin_0dbm  {p_lo_dbm 0 z_lo_ohm 50 f_lo_hz 1e9}  {0.4472 50.0}
    lo_thevenin_3dbm  {p_lo_dbm 3 z_lo_ohm 50 f_lo_hz 1e9}  {0.6317 50.0}
}
set lo_swing_cases {
    lo_swing_hand     {p_lo_dbm 0 z_lo_ohm 50 f_lo_hz 1e9}  0   3.6e-12 0.6e-12 1e12 0.3784
    lo_swing_rlo      {p_lo_dbm 0 z_lo_ohm 50 f_lo_hz 1e9}  100 3.6e-12 0.6e-12 1e12 0.3449
}

# Unit lines a + b l of each resistor kind at typ, 5.73 um, worked out
# from the table's two lengths (1 and 11 um):
#   xhigh_po: b = (3909.52 - 384.536) / 10 = 352.4984, a = 384.536 - b
#   high_po:  b = (695.82 - 129.4) / 10 = 56.642, a = 129.4 - b
set res_kind_cases {
    res_kind_xhigh    {kind xhigh_po w 5.73}  {32.0376 352.4984}
    res_kind_high     {kind high_po w 5.73}   {72.758 56.642}
    res_kind_default  {w 5.73}                {32.0376 352.4984}
    res_kind_unknown  {kind low_po w 5.73}    "no kind 'low_po'"
    res_kind_no_width {kind high_po w 1.41}   "no high_po units of width 1.41"
}

# Bias divider from one 1.41 um unit, a = 47.77 and b = 1477.166 ohm/um at
# typ (the table's 1524.94 and 16296.6 ohm at 1 and 11 um). For 2918 ohm:
#   window 0.582 to 0.584: 7/12 = 0.5833, the chain 2918 / (1/7 + 1/5) =
#     8511.2 ohm, s = floor(8511.2 / 3002.1) = 2, l = (4255.6 - 47.77) / b
#     = 2.85 um
#   window 0.49 to 0.51: 1/2, a chain of 1459 ohm under one unit of 2 um,
#     so 2 and 2 chains of 2918 ohm, s = 0, then 4 and 4 of 5836 ohm, s = 1,
#     l = 3.92 um
#   window 0.6 to 0.7: 2/3 with 2 and 1 chains, the chain 1945.3 ohm, so
#     4 and 2 of 3890.7 ohm, s = 1, l = 2.60 um
#   window 0.5001 to 0.5002: no ratio of up to 64 chains, so each part
#     on its own at the middle, 1458.85 and 1459.15 ohm: one unit of 2 um
#     is 3002.1 ohm, so 3 in parallel, (3 x 1458.85 - 47.77) / b = 2.9305
#     and (3 x 1459.15 - 47.77) / b = 2.9311, both 2.93 um
set divider_cases {
    divider_hand    2918 {0.582 0.584}   {7 5 2 2.85}
    divider_half    2918 {0.49 0.51}     {4 4 1 3.92}
    divider_third   2918 {0.6 0.7}       {4 2 1 2.6}
    divider_none    2918 {0.5001 0.5002} {3 3 1 2.93}
}
