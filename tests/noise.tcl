#------------------------------------------------------------------------------
# noise.tcl  Method checks of the noise bench
#------------------------------------------------------------------------------

set root [pwd]
set prefix noise
source [file join $root tests lib.tcl]
set cases [file join $root tests cases noise]
set work [file join $root build tests noise]
set bench [file join $root build benches noise.spice]
set seq_tcl [file join $root benches noise_seq.tcl]
file delete -force $work
file mkdir $work

need_benches noise $work

# 4 k T at 27 C, the temperature of every deck here
set kt4 [expr {4 * 1.380649e-23 * 300.15}]

#----------------------------------------------------------------- helpers ----

proc db_off {read hand} {
    if {$read <= 0} {error "$read is not a positive density"}
    return [expr {10 * log10($read / $hand)}]
}

# Reason a density is not within tol dB of hand, or nothing
proc within {name read hand tol} {
    set off [db_off $read $hand]
    puts [format "note noise: %s %.5g against %.5g by hand, %+.2f dB" \
        $name $read $hand $off]
    if {abs($off) > $tol} {
        return [format "%s reads %.4g against %.4g by hand, %+.2f dB" \
            $name $read $hand $off]
    }
}

# A unit Gaussian sequence from the bench's generator, written to out
proc sequence {out name node seed count} {
    global seq_tcl
    write_text $out [exec tclsh $seq_tcl $name $node $seed $count 50e-12]\n
}

# The white deck with its sequence and number of windows; the density read
proc white {run seed windows {more {}}} {
    global cases work
    set count [expr {int(round((20e-9 + $windows * 10e-9) / 50e-12)) + 1}]
    set seq [file join $work $run.seq.spice]
    sequence $seq Vue ue $seed $count
    set text [read_text [file join $cases white.spice]]
    set text [string map [list "SEQ" $seq "let psd_windows = 64" \
        "let psd_windows = $windows" {*}$more] $text]
    set deck [file join $work $run.spice]
    write_text $deck $text
    set log [file join $work $run.log]
    run_deck $deck $log
    return [dict get [read_figures $log psd] psd]
}

# Noise bench on a model, with its lines passed through filter
proc bench_run {run model filter names} {
    global bench work
    set deck [file join $work $run.spice]
    copy_bench $bench $model $deck $filter
    set log [file join $work $run.log]
    run_deck $deck $log
    return [read_figures $log $names]
}

# Bench lines without the body injectors, which stand for kit resistors
proc no_bodies {lines} {
    lsearch -all -inline -not -regexp $lines {^(\.param rb_|Rz_|Gz_)}
}

# rmix with some parameters changed
proc rmix {params} {
    global cases work
    case_with $cases rmix.spice $work $params
}

#-------------------------------------------------------- resistor network ----
# R1 = 1 kohm and R2 = 3 kohm: 4 k T 750 with both, 4 k T 1000 (3/4)^2 with
# R2 behavioural and no injector
set log [file join $work rnet.log]
set rnet {}
if {[catch {
    run_deck [file join $cases rnet.spice] $log
    set rnet [read_figures $log {n_plain n_inj n_bare}]
} err]} {
    puts "note noise: rnet did not run: $err"
}
foreach {name figure hand} [list \
    rnet_plain    n_plain [expr {$kt4 * 750}] \
    rnet_injector n_inj   [expr {$kt4 * 750}] \
    rnet_bare     n_bare  [expr {$kt4 * 1000 * 0.5625}]] {
    check $name {
        if {![dict exists $rnet $figure]} {error "no $figure read"}
        within $figure [dict get $rnet $figure] $hand 0.2
    }
}

#--------------------------------------------------------------- kit body ----
# The kit's xhigh_po reads well under 4kTR: its body is noiseless, which
# the bench's injectors make up for
check kit_body_noiseless {
    global env
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $lib]} {error "no kit library $lib"}
    set deck [file join $work kit_body.spice]
    write_text $deck [string map [list KIT_LIB ".lib $lib tt"] \
        [read_text [file join $cases kit_body.spice]]]
    set log [file join $work kit_body.log]
    run_deck $deck $log
    set f [read_figures $log {r_kit n_kit}]
    set full [expr {$kt4 * [dict get $f r_kit]}]
    set off [db_off [dict get $f n_kit] $full]
    puts [format "note noise: kit xhigh_po of %.1f ohm reads %+.2f dB on 4kTR" \
        [dict get $f r_kit] $off]
    if {$off > -6} {format "the kit body reads %+.2f dB on 4kTR, so it is noisy" $off}
}

#--------------------------------------------------------------- sequence ----
check seq_repeat {
    set a [exec tclsh $seq_tcl Vue ue 1 200 50e-12]
    set b [exec tclsh $seq_tcl Vue ue 1 200 50e-12]
    set c [exec tclsh $seq_tcl Vue ue 2 200 50e-12]
    if {$a ne $b} {
        set why "seed 1 wrote two different sequences"
    } elseif {$a eq $c} {
        set why "seeds 1 and 2 wrote the same sequence"
    } else {
        set why ""
    }
}

# 13201 samples: the mean within 0.03 (3.4 sigma) of 0, the rms within
# 0.03 (4.9 sigma) of 1, and the last sample at 660 ns
check seq_stats {
    set text [exec tclsh $seq_tcl Vue ue 1 13201 50e-12]
    set values {}
    set times {}
    foreach line [split $text \n] {
        if {[string index $line 0] ne "+"} continue
        foreach {t v} [string range $line 1 end] {
            if {$t eq ")"} break
            lappend times $t
            lappend values $v
        }
    }
    set n [llength $values]
    set sum 0.0
    set sq 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
        set sq [expr {$sq + $v * $v}]
    }
    set mean [expr {$sum / $n}]
    set rms [expr {sqrt($sq / $n)}]
    if {$n != 13201} {
        format "%d samples written of 13201" $n
    } elseif {abs($mean) > 0.03 || abs($rms - 1) > 0.03} {
        format "mean %.4f, rms %.4f" $mean $rms
    } elseif {abs([lindex $times end] - 660e-9) > 1e-15} {
        format "last sample at %s" [lindex $times end]
    } elseif {![regexp -line {^\.param Vue_stop = 6\.600000e-07$} $text]} {
        set why "no Vue_stop of 660 ns"
    } else {
        set why ""
    }
}

foreach {name args} {
    seq_garbled_count {Vue ue 1 many 50e-12}
    seq_garbled_step  {Vue ue 1 100 fast}
    seq_zero_seed     {Vue ue 0 100 50e-12}
    seq_missing       {Vue ue 1 100}
} {
    must_fail $name "noise_seq" {
        exec tclsh $seq_tcl {*}$args
    }
}

#----------------------------------------------------- white-noise reading ----
# 1e-16 V^2/Hz by hand less 0.0014 dB. The reading of 64 windows has a
# spread of 4.34 / sqrt(64) = 0.54 dB, of 640 windows 0.17 dB.
set white_hand [expr {1e-16 * 0.99967}]
check white_64 {
    within psd [white white_64 1 64] $white_hand 0.5
}
check white_640 {
    within psd [white white_640 1 640] $white_hand 0.35
}

# Eight more seeds of 64 windows: the rms of their errors within a factor
# of two of the 0.54 dB the window count gives
check white_spread {
    set sq 0.0
    set offs {}
    foreach seed {3 4 5 6 7 8 9 10} {
        set off [db_off [white white_seed$seed $seed 64] $white_hand]
        lappend offs [format %+.2f $off]
        set sq [expr {$sq + $off * $off}]
    }
    set rms [expr {sqrt($sq / 8)}]
    puts "note noise: white, 64 windows, seeds 3 to 10: $offs dB, rms [format %.2f $rms] dB"
    if {$rms < 0.27 || $rms > 1.08} {format "rms %.2f dB of eight seeds" $rms}
}

# A record of 5 ns for 64 windows prints no density
must_fail white_short "psd" {
    white white_short 1 64 [list "let t_stop = t_settle + psd_windows * psd_win" \
        "let t_stop = t_settle + 5e-9"]
}

#------------------------------------------------------------ bench, rmix ----
# e_dev2 4 k T 50, n_off 2 x 4 k T 200 / 1.015791; the noise figure from
# the run's own g11 and g09
set names {e_dev_nv n_off_nv n_quad_nv g11_db g09_db sat_margin_mv nf_dsb_db}
set rm {}
if {[catch {bench_run rmix [rmix {}] no_bodies $names} rm]} {
    puts "note noise: rmix bench did not run: $rm"
    set rm {}
}
set e_hand [expr {$kt4 * 50}]
set n_off_hand [expr {2 * $kt4 * 200 / 1.015791}]
check bench_rmix_e_dev {
    if {![dict exists $rm e_dev_nv]} {error "no reading"}
    within e_dev2 [expr {pow([dict get $rm e_dev_nv] * 1e-9, 2)}] $e_hand 0.2
}
check bench_rmix_n_off {
    if {![dict exists $rm n_off_nv]} {error "no reading"}
    within n_off [expr {pow([dict get $rm n_off_nv] * 1e-9, 2)}] $n_off_hand 0.2
}
check bench_rmix_n_quad {
    if {![dict exists $rm n_quad_nv]} {error "no reading"}
    set q [expr {pow([dict get $rm n_quad_nv] * 1e-9, 2)}]
    if {$q > 0.01 * $n_off_hand} {format "n_quad %.3g where nothing switches" $q}
}
check bench_rmix_margin {
    if {![dict exists $rm sat_margin_mv]} {error "no reading"}
    set m [dict get $rm sat_margin_mv]
    if {abs($m - 50.3) > 1} {format "sat_margin_mv %.2f against 50.3 by hand" $m}
}
check bench_rmix_nf {
    if {![dict exists $rm nf_dsb_db]} {error "no reading"}
    set es2 [expr {4 * 1.380649e-23 * 290 * 50}]
    set g [expr {pow(10, [dict get $rm g11_db] / 10.0) + pow(10, [dict get $rm g09_db] / 10.0)}]
    set hand [expr {10 * log10(1 + ($e_hand * $g + $n_off_hand) / ($es2 * $g))}]
    set read [dict get $rm nf_dsb_db]
    puts [format "note noise: rmix nf_dsb_db %.3f dB against %.3f dB by hand" $read $hand]
    if {abs($read - $hand) > 0.5} {format "nf_dsb_db %.3f against %.3f by hand" $read $hand}
}

# Drains 50 mV under vdsat: the margin reads below zero and no figure
check bench_rmix_triode {
    set f [bench_run rmix_triode [rmix {vq 0.15}] no_bodies {sat_margin_mv}]
    set m [dict get $f sat_margin_mv]
    set log [read_text [file join $work rmix_triode.log]]
    if {abs($m + 49.7) > 1} {
        format "sat_margin_mv %.2f against -49.7 by hand" $m
    } elseif {[regexp -line {^nf_dsb_db = } $log]} {
        set why "nf_dsb_db printed with a switch in triode"
    } else {
        set why ""
    }
}

# A record one window longer than the sequences: no figure
proc longer {lines} {
    set lines [no_bodies $lines]
    set i [lsearch -exact $lines "let psd_windows = 64"]
    if {$i < 0} {error "no psd_windows line"}
    lset lines $i "let psd_windows = 65"
    return $lines
}
check bench_rmix_past_sequence {
    set f [bench_run rmix_past [rmix {}] longer {sat_margin_mv}]
    set log [read_text [file join $work rmix_past.log]]
    if {[regexp -line {^nf_dsb_db = } $log]} {
        set why "nf_dsb_db printed from a record past its sequences"
    } elseif {![regexp -line {runs past the noise sequences} $log]} {
        set why "no word of the record running past"
    } else {
        set why ""
    }
}

puts "cases $ncases"
