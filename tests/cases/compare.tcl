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
