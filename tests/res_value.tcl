#------------------------------------------------------------------------------
# res_value.tcl  Method checks of the resistor array benches
#------------------------------------------------------------------------------

set root [pwd]
set prefix res_value
source [file join $root tests lib.tcl]
set cases [file join $root tests cases res_value]
set work [file join $root build tests res_value]
file delete -force $work
file mkdir $work
set env(OMP_NUM_THREADS) 1

set kit ""
if {[info exists env(PDK_ROOT)]} {
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
}
set kit_lib [file join $kit sky130.lib.spice]

#----------------------------------------------------------------- helpers ----

proc need_kit {} {
    global kit kit_lib
    if {$kit eq ""} {error "PDK_ROOT is not set"}
    if {![file exists $kit_lib]} {error "no kit library $kit_lib"}
}

# Parameter files that the kit's library section of corner includes
proc corner_files {corner} {
    global kit kit_lib
    set inside 0
    set files {}
    foreach line [split [read_text $kit_lib] \n] {
        if {[regexp "^\\.lib\\s+$corner\\s*\$" $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.endl} $line]} {
            break
        } elseif {$inside && [regexp {^\.include\s+(continuous/parameters_\S+)} \
                $line -> path]} {
            lappend files [file join $kit $path]
        }
    }
    if {![llength $files]} {error "the kit library has no corner $corner"}
    return $files
}

# Nominal value of a parameter written {A+corner_factor*B}, at corner
# factor 1 as the kit's sections set it
proc kit_param {corner name} {
    foreach path [corner_files $corner] {
        foreach line [split [read_text $path] \n] {
            set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
            if {[regexp "^\\.param\\s+$name\\s*=\\s*\\{($number)\\+corner_factor\\*($number)\\}" \
                    $line -> base step]} {
                return [expr {$base + $step}]
            }
        }
    }
    error "no parameter $name at corner $corner"
}

# Kit unit by hand: body rs (l - 0.0592) / weff and two heads of
# 188.2 / (weff + 1.41), each with its own tc1 and tc2 about 25 C. The
# crowding term of units under 0.69 um is left out, so w >= 0.69.
proc unit_by_hand {corner w l temp} {
    set rs [kit_param $corner sw_sky130_fd_pr__res_xhigh_po_rs]
    set head_res [kit_param $corner sw_poly_head_res]
    set polycd [kit_param $corner sw_polycd]
    set weff [expr {$w - 0.056 + 2 * $polycd}]
    set body [expr {$rs * ($l - 0.0592) / $weff}]
    set head [expr {188.2 / ($weff + 1.41) * $head_res}]
    set dt [expr {$temp - 25.0}]
    set body [expr {$body * (1 + (-1.47e-3 - 5e-7 * $rs) * $dt + 2.7e-6 * $dt * $dt)}]
    set head [expr {$head * (1 - 4.3e-4 * $dt - 1.3e-5 * $dt * $dt)}]
    return [expr {$body + 2 * $head}]
}

# high_po unit by hand: body rs (l + 0.247) / weff with the generic poly
# body's tc1 and tc2 about 30 C, and one head of 345.83 / (weff + 0.1558)
# with no temperature term, as the kit's model has them. w >= 0.69.
proc unit_by_hand_high {corner w l temp} {
    set rs [kit_param $corner sw_sky130_fd_pr__res_high_po_rs]
    set head_res [kit_param $corner sw_poly_head_res]
    set polycd [kit_param $corner sw_polycd]
    set weff [expr {$w - 0.001 + 2e6 * $polycd + 2 * $polycd}]
    set body [expr {$rs * ($l + 0.247) / $weff}]
    set head [expr {345.8312 * $head_res / ($weff + 0.1558)}]
    set dt [expr {$temp - 30.0}]
    set body [expr {$body * (1 + 0.514e-3 * $dt + 0.122e-5 * $dt * $dt)}]
    return [expr {$body + $head}]
}

proc unit_by_kit {run corner device l temp} {
    global cases work kit_lib
    set deck [file join $work $run.spice]
    write_text $deck [string map [list KIT_LIB ".lib $kit_lib $corner" \
        TEMP $temp DEVICE $device LENGTH $l] \
        [read_text [file join $cases unit.spice]]]
    set log [file join $work $run.log]
    run_deck $deck $log
    return [dict get [read_figures $log r_kit] r_kit]
}

# Bench deck with the kit's models at corner and the model as its cell,
# as signoff puts them together
proc bench_deck {bench model out {corner tt}} {
    global kit_lib
    if {![file exists $bench]} {error "no bench $bench"}
    set lines [split [read_text $bench] \n]
    if {[lsearch -regexp -nocase $lines {^\.subckt\s}] >= 0} {
        error "$bench defines a subcircuit of its own"
    }
    set lines [linsert $lines 1 ".lib $kit_lib $corner" ".param vdd=3.3" \
        ".temp 27" ".option klu" ".include $model"]
    write_text $out [join $lines \n]
}

# The figures of bench on the scaled model of cell
proc bench_read {run bench cell err_a err_b {corner tt}} {
    global cases work root
    set model [case_with $cases ${cell}_scaled.spice $work \
        [dict create err_a $err_a err_b $err_b]]
    set deck [file join $work $run.spice]
    bench_deck [file join $root benches prim $bench.spice] $model $deck $corner
    set log [file join $work $run.log]
    run_deck $deck $log
    return [read_figures $log {ratio_err_pct value_err_pct}]
}

# Reason a reading is off its hand figure by more than tol, or nothing
proc off {name read hand tol} {
    puts [format "note res_value: %s %.6g against %.6g by hand" $name $read $hand]
    if {abs($read - $hand) > $tol} {
        return [format "%s reads %.6g against %.6g by hand" $name $read $hand]
    }
}

# The max of a row of the locked limits
proc limit_of {row} {
    global root
    set text [read_text [file join $root signoff primitives.limits.toml]]
    if {![regexp "name = \"$row\"\[^\\\[\]*?\\nmax = (\[0-9.\]+)" $text -> max]} {
        error "no max for row $row in the limits"
    }
    return $max
}

# Kit units of a resistor in a schematic or bench: {device l} for each
# line of the given instance prefix and terminals
proc units_of {path pattern} {
    set out {}
    foreach line [split [read_text $path] \n] {
        if {[regexp "^${pattern}\\s+(\\S+)\\s+l=(\\S+)\\s*\$" $line -> device l]} {
            lappend out [list $device $l]
        }
    }
    return $out
}

#-------------------------------------------------------- kit unit by hand ----
# Within 0.01 %: at 1 mV neither voltage term reaches 1e-6. Away from
# 25 C the hand figure holds the body's tc1 and tc2 as the model states
# them; ngspice makes the body, an expression of its own voltage, a
# behavioural source and leaves them out, so those cases read the body at
# its 25 C value.
foreach {name corner device w l temp} {
    unit_5p73_tt_25c  tt  sky130_fd_pr__res_xhigh_po_5p73  5.73  2.26  25
    unit_5p73_tt_85c  tt  sky130_fd_pr__res_xhigh_po_5p73  5.73  2.26  85
    unit_5p73_hh_m40c hh  sky130_fd_pr__res_xhigh_po_5p73  5.73  2.26  -40
    unit_1p41_tt_25c  tt  sky130_fd_pr__res_xhigh_po_1p41  1.41  4     25
} {
    check $name {
        need_kit
        set read [unit_by_kit $name $corner $device $l $temp]
        set hand [unit_by_hand $corner $w $l $temp]
        off "$name ohm" $read $hand [expr {1e-4 * $hand}]
    }
}

# res_large's high_po unit, whose body is a plain resistor and keeps its
# temperature terms in ngspice
foreach {name corner device w l temp} {
    unit_hpo_5p73_tt_27c   tt  sky130_fd_pr__res_high_po_5p73  5.73  2.63  27
    unit_hpo_5p73_hh_m40c  hh  sky130_fd_pr__res_high_po_5p73  5.73  2.63  -40
} {
    check $name {
        need_kit
        set read [unit_by_kit $name $corner $device $l $temp]
        set hand [unit_by_hand_high $corner $w $l $temp]
        off "$name ohm" $read $hand [expr {1e-4 * $hand}]
    }
}

#--------------------------------------------------------------- the limit ----
# A alone off by just over and just under the row's limit
foreach {name err over} {
    limit_just_past    0.0201  1
    limit_just_inside  0.0199  0
} {
    check $name {
        need_kit
        set value_max [limit_of res_value_err_large_pct]
        set f [bench_read $name res_array_large res_large $err 0]
        set read [dict get $f value_err_pct]
        set why [off "$name value_err_pct" $read [expr {100 * $err}] 1e-3]
        if {$why eq "" && ($read > $value_max) != $over} {
            set why [format "%.4f %% is %s the %s %% limit" $read \
                [expr {$over ? "within" : "over"}] $value_max]
        }
        set why
    }
}

#------------------------------------------------------------ worst of two ----
# value_err_pct is the larger error whichever resistor has it, and holds
# its size whatever its sign; ratio_err_pct is |(1 + eb) / (1 + ea) - 1|.
foreach {name err_a err_b} {
    worst_is_b       0.005   0.012
    worst_is_a       0.012   0.005
    worst_negative  -0.015   0.004
    worst_b_low      0.004  -0.015
} {
    check $name {
        need_kit
        set f [bench_read $name res_array_large res_large $err_a $err_b]
        set hand [expr {100 * max(abs($err_a), abs($err_b))}]
        set why [off "$name value_err_pct" [dict get $f value_err_pct] $hand 1e-3]
        if {$why eq ""} {
            set ratio [expr {100 * abs((1 + $err_b) / (1 + $err_a) - 1)}]
            set why [off "$name ratio_err_pct" [dict get $f ratio_err_pct] $ratio 1e-3]
        }
        set why
    }
}

check test_bench_reads {
    need_kit
    set f [bench_read test_bench res_array res_test 0.003 -0.008]
    off "test_bench value_err_pct" [dict get $f value_err_pct] 0.8 1e-3
}

check corner_hh_reads {
    need_kit
    set f [bench_read corner_hh res_array_large res_large 0.007 0.001 hh]
    off "corner_hh value_err_pct" [dict get $f value_err_pct] 0.7 1e-3
}

#--------------------------------------------------------- bench structure ----
# Each bench holds the units of its cell's schematic one to a line, and
# no m= anywhere
foreach {name bench cell} {
    large_units  res_array_large  res_large
    test_units   res_array        res_test
} {
    check $name {
        set deck [file join $root benches prim $bench.spice]
        set schematic [file join $root cells prim $cell.spice]
        set why ""
        foreach {pin bench_pattern cell_pattern} {
            A {XsA\d+\s+sa1\s+sa2\s+0} {XA\d+\s+A1\s+A2\s+VSS}
            B {XsB\d+\s+sb1\s+sb2\s+0} {XB\d+\s+B1\s+B2\s+VSS}
        } {
            set have [units_of $deck $bench_pattern]
            set want [units_of $schematic $cell_pattern]
            if {![llength $want]} {
                set why "$cell.spice has no units of $pin"
            } elseif {$have ne $want} {
                set why "$bench has units [lsort -unique $have] x [llength $have]\
                    of $pin, the schematic [lsort -unique $want] x [llength $want]"
            }
            if {$why ne ""} break
        }
        if {$why eq "" && [regexp -nocase {\mm\s*=} [read_text $deck]]} {
            set why "$bench puts m= on an instance"
        }
        set why
    }
}

# The series benches hold each resistor's units in chains: as many units
# of each kind, and as many of them on each end, as the schematic has
foreach {name bench cell} {
    series_units        res_series        res_series_test
    series_large_units  res_series_large  res_series_large
} {
    check $name {
        set deck [file join $root benches prim $bench.spice]
        set schematic [file join $root cells prim $cell.spice]
        set why ""
        foreach {pin bench_prefix cell_prefix bench_ends cell_ends} {
            A XsA XA {sa1 sa2} {A1 A2}
            B XsB XB {sb1 sb2} {B1 B2}
        } {
            set have [lsort [units_of $deck "$bench_prefix\\S*\\s+\\S+\\s+\\S+\\s+0"]]
            set want [lsort [units_of $schematic "$cell_prefix\\S*\\s+\\S+\\s+\\S+\\s+VSS"]]
            if {![llength $want]} {
                set why "$cell.spice has no units of $pin"
            } elseif {$have ne $want} {
                set why "$bench has units [lsort -unique $have] x [llength $have]\
                    of $pin, the schematic [lsort -unique $want] x [llength $want]"
            }
            foreach bend $bench_ends cend $cell_ends {
                if {$why ne ""} break
                set nb [llength [units_of $deck "$bench_prefix\\S*\\s+(?:\\S+\\s+$bend|$bend\\s+\\S+)\\s+0"]]
                set nc [llength [units_of $schematic "$cell_prefix\\S*\\s+(?:\\S+\\s+$cend|$cend\\s+\\S+)\\s+VSS"]]
                if {$nb != $nc} {
                    set why "$bench has $nb units on $bend, the schematic $nc on $cend"
                }
            }
            if {$why ne ""} break
        }
        if {$why eq "" && [regexp -nocase {\mm\s*=} [read_text $deck]]} {
            set why "$bench puts m= on an instance"
        }
        set why
    }
}

#---------------------------------------------------------- refused inputs ----
# The large bench on a model it cannot use must stop, not print figures
proc bad_model_run {name model} {
    global root work
    need_kit
    set deck [file join $work $name.spice]
    bench_deck [file join $root benches prim res_array_large.spice] $model $deck
    set log [file join $work $name.log]
    if {[catch {run_deck $deck $log} err]} {error $err}
    read_figures $log {ratio_err_pct value_err_pct}
    error "figures were read with the model $model"
}

must_fail missing_model "ngspice" {
    bad_model_run missing_model [file join $work no_such_model.spice]
}

must_fail garbled_model "ngspice" {
    bad_model_run garbled_model [file join $cases garbled.spice]
}

must_fail garbled_figures "is not a number" {
    read_figures [file join $cases garbled_figures.txt] {ratio_err_pct value_err_pct}
}

must_fail missing_figures "no simulation log" {
    read_figures [file join $work no_such.log] {value_err_pct}
}

must_fail bench_with_cell "defines a subcircuit" {
    set bench [file join $work with_cell.spice]
    write_text $bench "* with_cell\n.subckt res_large A1 A2 B1 B2 VSS\n.ends\n.end\n"
    bench_deck $bench [file join $cases res_large_scaled.spice] \
        [file join $work with_cell_deck.spice]
}

puts "cases $ncases"
