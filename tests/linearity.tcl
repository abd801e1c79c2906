#------------------------------------------------------------------------------
# linearity.tcl  Method checks of the IIP3 and P1dB benches
#------------------------------------------------------------------------------

set root [pwd]
set prefix linearity
source [file join $root tests lib.tcl]
set cases [file join $root tests cases linearity]
set work [file join $root build tests linearity]
file delete -force $work
file mkdir $work

need_benches {ip3 p1db ip2} $work

#----------------------------------------------------------------- helpers ----

# A model from tests/cases/linearity with some .param values changed
proc model {name params} {
    global cases work
    case_with $cases $name $work $params
}

# A source of the bench set to dc 0
proc silence {source lines} {
    set i [lsearch -regexp -nocase $lines "^$source\\s"]
    if {$i < 0} {error "no source $source"}
    lset lines $i "[join [lrange [lindex $lines $i] 0 2]] dc 0"
    return $lines
}

# Run of a bench on a model; the figures it printed, by name
proc run {run deck model {filter ""}} {
    global root work
    set out [file join $work $run.spice]
    copy_bench [file join $root build benches $deck.spice] $model $out $filter
    set log [file join $work $run.log]
    run_deck $out $log
    set figures [dict create]
    foreach line [split [read_text $log] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$name '$value' in $log is not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {figures name hand tol} {
    if {![dict exists $figures $name]} {return "no $name printed"}
    set read [dict get $figures $name]
    if {abs($read - $hand) > $tol} {
        return "$name reads $read against $hand by hand"
    }
}


# IIP3 5.000 dBm and P1dB -4.636 dBm, worked out in poly_mixer.spice
set iip3_hand 5.000
set p1db_hand -4.636

#--------------------------------------------------------------------- ip3 ----
check ip3_poly {
    set f [run ip3_poly ip3 [model poly_mixer.spice {}]]
    string trim "[near $f iip3_dbm $iip3_hand 0.2] [near $f iip3_lo_dbm $iip3_hand 0.2]\
        [near $f iip3_hi_dbm $iip3_hand 0.2] [near $f im3_slope_lo 3 0.05]"
}

# Extra IM3 on one side, in both orders: the lower side is printed
foreach {name f_extra low high} {
    ip3_low_side_90   1.03e9  iip3_lo_dbm  iip3_hi_dbm
    ip3_low_side_120  0.97e9  iip3_hi_dbm  iip3_lo_dbm
} {
    check $name {
        set f [run $name ip3 [model poly_mixer.spice [list extra 20 f_extra $f_extra]]]
        set why [near $f $high $iip3_hand 0.2]
        if {$why eq ""} {
            set lo [dict get $f $low]
            if {$lo > [dict get $f $high] - 3} {
                set why "$low $lo dBm is not well below the other side"
            } elseif {[dict get $f iip3_dbm] != $lo} {
                set why "iip3_dbm [dict get $f iip3_dbm] is not the lower side $lo"
            }
        }
        set why
    }
}

# Slopes just inside and just past 3 +/- 0.3 dB/dB, and 2 dB/dB
foreach {name deg printed} {
    ip3_slope_2     2     0
    ip3_slope_2p65  2.65  0
    ip3_slope_2p75  2.75  1
    ip3_slope_3p25  3.25  1
    ip3_slope_3p35  3.35  0
} {
    check $name {
        set f [run $name ip3 [model power_mixer.spice [list deg $deg]]]
        set why [near $f im3_slope_lo $deg 0.02]
        if {$why eq "" && [dict exists $f iip3_dbm] != $printed} {
            set why "iip3_dbm [expr {$printed ? {not printed} : {printed}}] at $deg dB/dB"
        }
        set why
    }
}

# One tone missing: finite figures, a slope far from 3 and no IIP3
check ip3_missing_tone {
    set f [run ip3_missing_tone ip3 [model poly_mixer.spice {}] {silence Vrf2}]
    if {[dict exists $f iip3_dbm]} {return "iip3_dbm printed: [dict get $f iip3_dbm]"}
    if {![dict exists $f im3_slope_lo]} {return "no im3_slope_lo printed"}
    if {abs([dict get $f im3_slope_lo] - 3) <= 0.3} {
        return "im3_slope_lo [dict get $f im3_slope_lo] passes with a tone missing"
    }
}

#-------------------------------------------------------------------- p1db ----
check p1db_poly {
    set f [run p1db_poly p1db [model poly_mixer.spice {}]]
    set why [near $f ip1db_dbm $p1db_hand 0.2]
    if {$why eq "" && [dict get $f search_points] > 6} {
        set why "the search took [dict get $f search_points] points"
    }
    set why
}

# RF missing: the IF stays at the 1 nV floor, so the gain falls 1 dB per dB
# from the reference and the search reports -29 dBm, a figure that fails
# the -12 dBm row, with no error
check p1db_missing_tone {
    set f [run p1db_missing_tone p1db [model poly_mixer.spice {}] {silence Vrf}]
    near $f ip1db_dbm -29 0.05
}

#--------------------------------------------------------------------- ip2 ----
# The IM2 bin on a synthetic IF: a 1 mV tone at 10 MHz beside a 5 mV
# offset, and the offset alone over a whole and over half a 10 MHz period
proc im2_deck {name params window} {
    global cases work
    set text [read_text [file join $cases dft_im2.spice]]
    dict for {key value} $params {
        regsub -line "^\\.param $key\\s+= \\S+\$" $text ".param $key = $value" text
    }
    regsub -line {^let t_win = \S+$} $text "let t_win = $window" text
    set deck [file join $work $name.spice]
    write_text $deck $text
    set log [file join $work $name.log]
    run_deck $deck $log
    if {![regexp -line {^a_im2 = (\S+)$} [read_text $log] -> a]} {error "no a_im2 in $log"}
    return $a
}

foreach {name params window hand} {
    im2_dft_tone        {}           100e-9  1e-3
    im2_dft_offset_100  {v_tone 0}   100e-9  1e-9
    im2_dft_offset_50   {v_tone 0}   50e-9   6.3662e-3
} {
    check $name {
        set a [im2_deck $name $params $window]
        if {abs(20 * log10($a / $hand)) > 0.01} {
            return "a_im2 reads $a V against $hand V by hand"
        }
    }
}

# IIP2 of poly2_mixer.spice, 40.00 dBm by hand, with and without a DC
# offset between IFP and IFN
set iip2_hand 40.00
foreach {name params} {
    ip2_poly         {}
    ip2_poly_offset  {v_off 5e-3}
} {
    check $name {
        set f [run $name ip2 [model poly2_mixer.spice $params]]
        near $f iip2_dbm $iip2_hand 0.2
    }
}

# No square term: the bin holds only the method's own residue of the
# 1 GHz products, more than 100 dB under the wanted tones, and the figure
# stays finite
check ip2_no_im2 {
    set f [run ip2_no_im2 ip2 [model poly2_mixer.spice {b2 0}]]
    if {![dict exists $f iip2_dbm]} {return "no iip2_dbm printed"}
    if {[dict get $f im2_dbv] > [dict get $f wanted_dbv] - 100} {
        return "im2_dbv [dict get $f im2_dbv] is within 100 dB of the wanted tones"
    }
}

#--------------------------------------------------- inputs that must fail ----
must_fail no_model "ngspice exit" {
    run no_model ip3 [file join $cases nokit_mixer.spice]
}
must_fail no_parameter "has no parameter nokit" {
    model poly_mixer.spice {nokit 1}
}
must_fail no_source "no source Vnokit" {
    silence Vnokit {{Vrf src 0 1}}
}

puts "cases $ncases"
