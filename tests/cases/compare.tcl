#------------------------------------------------------------------------------
# compare.tcl  Cases of the sizing-against-schematic comparison
#------------------------------------------------------------------------------

# Predicted Idd (mA) at each corner, and the target source resistance
set pred {pred_idd_ma_typ 4.0 pred_idd_ma_ss_3v0_85c 3.0 pred_idd_ma_ff_3v6_m40c 5.0}
set rs 50

# Simulated figures of each case: Re(Zin) at typ and Idd at typ, ss, ff.
# Limits: 40 to 60 ohm, and 20 % of each predicted Idd (3.2 to 4.8 mA at
# typ, 2.4 to 3.6 at ss, 4.0 to 6.0 at ff).
set compare_cases {
    all_inside       {47.4 4.1   3.05  5.1}   pass ""
    zin_low_inside   {40.1 4.0   3.0   5.0}   pass ""
    zin_low_past     {39.9 4.0   3.0   5.0}   fail "zin FAIL"
    zin_high_inside  {59.9 4.0   3.0   5.0}   pass ""
    zin_high_past    {60.1 4.0   3.0   5.0}   fail "zin FAIL"
    idd_high_past_ss {50.0 4.0   3.61  5.0}   fail "idd FAIL: Idd at ss_3v0_85c"
    idd_low_past_ff  {50.0 4.0   3.0   3.99}  fail "idd FAIL: Idd at ff_3v6_m40c"
    idd_high_inside  {50.0 4.79  3.59  5.99}  pass ""
}

# Tail imbalance: the predicted total (systematic plus 2 sigma) and the
# simulated 2 sigma of each case, from 40 samples of +a and -a. The limit is
# a factor of 2, 8.625 to 34.5 uA here.
set pred_di 17.25
set tail_cases {
    tails_inside_high  34.3  pass
    tails_past_high    34.7  fail
    tails_inside_low   8.7   pass
    tails_past_low     8.55  fail
}


# LO gate swing a side: predicted 0.40 V, so the 10 % limit is 0.36 to
# 0.44 V. Each case gives lo_gp_v and lo_gn_v at typ; the side farther off
# must be named, whichever it is.
set pred_lo 0.40
set lo_cases {
    lo_inside       {0.43   0.43}   pass ""
    lo_high_past    {0.4405 0.40}   fail "lo FAIL: LO gate swing lo_gp_v 0.4405"
    lo_low_past     {0.40   0.3595} fail "lo FAIL: LO gate swing lo_gn_v 0.3595"
    lo_gp_farther   {0.437  0.41}   pass "lo_gp_v 0.4370"
    lo_gn_farther   {0.41   0.437}  pass "lo_gn_v 0.4370"
}

# LO port passivity: least Re(Z) of each mode at each corner, in the order
# typ, ss_3v0_85c, ff_3v6_m40c, {cm dm}. The limit is above 0 ohm, and the
# least value must be named wherever it lies.
set passive_cases {
    pass_all_positive  {{38.2 87.2} {33.2 95.1} {37.8 76.9}}  pass "33.20 ohm (cm mode at ss_3v0_85c)"
    pass_just_above    {{0.01 87.2} {33.2 95.1} {37.8 76.9}}  pass "0.01 ohm (cm mode at typ)"
    pass_zero          {{38.2 87.2} {33.2 95.1} {37.8 0.0}}   fail "0.00 ohm (dm mode at ff_3v6_m40c)"
    pass_negative_ss   {{38.2 87.2} {-0.5 95.1} {37.8 76.9}}  fail "-0.50 ohm (cm mode at ss_3v0_85c)"
    pass_negative_ff   {{38.2 87.2} {33.2 95.1} {-0.5 76.9}}  fail "-0.50 ohm (cm mode at ff_3v6_m40c)"
}

# Conversion gain at typ against a prediction of 11.0 dB; the limit is
# 1.5 dB either way.
set gain_pred 11.0
set gain_cases {
    gain_inside_high  12.49  pass
    gain_past_high    12.51  fail
    gain_inside_low   9.51   pass
    gain_past_low     9.49   fail
}

# Nominal feedthrough at typ against a prediction of -50 dB; the limit is
# 6 dB either way.
set ft_pred -50.0
set feedthru_cases {
    ft_inside_high  -44.01  pass
    ft_past_high    -43.99  fail
    ft_inside_low   -55.99  pass
    ft_past_low     -56.01  fail
}

# Monte Carlo feedthrough: 30 samples at -45 dB but one, placed first or
# last, against a predicted worst of 30 of -40 dB. The worst is the
# greatest, so a pick of the least (-45 dB, 5 dB off) would still pass
# and the cases past the limit tell it apart. Sample 0 means every sample
# at the value given.
set ft_mc_pred -40.0
set feedthru_mc_cases {
    ftmc_first_inside   1   -34.01  pass
    ftmc_last_inside   30   -34.01  pass
    ftmc_first_past     1   -33.99  fail
    ftmc_last_past     30   -33.99  fail
    ftmc_all_low_past   0   -46.01  fail
}
