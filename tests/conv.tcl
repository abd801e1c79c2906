#------------------------------------------------------------------------------
# conv.tcl  Method checks of the conversion-gain bench
#------------------------------------------------------------------------------

set root [pwd]
set prefix conv
source [file join $root tests lib.tcl]
set cases [file join $root tests cases conv]
set work [file join $root build tests conv]
set bench [file join $root build benches conv.spice]
file delete -force $work
file mkdir $work

#----------------------------------------------------------------- helpers ----

proc db {read hand} {
    if {$read <= 0} {error "$read is not a positive amplitude"}
    return [expr {20 * log10($read / $hand)}]
}

# The synthetic deck with some of its parameters changed, written to out
proc synthetic {out params} {
    global cases
    set text [read_text [file join $cases dft_synthetic.spice]]
    dict for {name value} $params {
        if {![regsub -line "^\\.param $name\\s+= \\S+\$" $text \
                ".param $name = $value" text]} {
            error "dft_synthetic.spice has no parameter $name"
        }
    }
    write_text $out $text
}

proc dft_run {deck log {dir ""}} {
    run_deck $deck $log $dir
    return [read_figures $log {a_if a_rf}]
}

# Exchange the values of the RF and LO sources
proc swap_drives {lines} {
    foreach source {Vrf Vlo} {
        set i [lsearch -regexp -nocase $lines "^$source\\s"]
        if {$i < 0} {error "no source $source"}
        if {![regexp {^(\S+\s+\S+\s+\S+)\s+(.*)$} [lindex $lines $i] -> \
                head($source) value($source)]} {
            error "source $source has no value"
        }
        set at($source) $i
    }
    lset lines $at(Vrf) "$head(Vrf) $value(Vlo)"
    lset lines $at(Vlo) "$head(Vlo) $value(Vrf)"
    return $lines
}

proc bench_run {name model {swap 0}} {
    global bench work cases
    set deck [file join $work $name.spice]
    copy_bench $bench [file join $cases $model] $deck \
        [expr {$swap ? "swap_drives" : ""}]
    set log [file join $work $name.log]
    run_deck $deck $log
    return [read_figures $log {gain_db idd_ma rf_if_iso_db settle_ua}]
}

#-------------------------------------------------------------- dft method ----
# Window of 50 to 60 ns, 2000 points once the last is dropped
#   IF tone    0.1 V at 100 MHz, 30 deg     a_if   0.1 V    (-20.000 dBV)
#   RF tone    0.05 V at 1.1 GHz, 60 deg    a_rf   0.05 V   (-26.021 dBV)
#   no tone in the bin                      1 nV, the floor
#   0.25 V DC offset alone                  0 V, so the floor in both bins
set dft_deck [file join $cases dft_synthetic.spice]

# within 0.01 dB of hand, or exactly the floor
proc dft_off {a name hand} {
    set read [dict get $a $name]
    if {$hand == 1e-9} {
        if {abs($read - 1e-9) > 1e-12} {
            return "$name $read V is not the 1 nV floor"
        }
        return
    }
    set off [db $read $hand]
    if {abs($off) > 0.01} {
        return "$name $read V is [format %.4f $off] dB off $hand V"
    }
}

# The case deck is run as it stands, from the root, with its relative include.
check dft_synthetic {
    set a [dft_run [file join tests cases conv dft_synthetic.spice] \
        [file join $work dft_synthetic.log]]
    string trim "[dft_off $a a_if 0.1] [dft_off $a a_rf 0.05]"
}

foreach {name params} {
    dft_if_absent    {v_if 0}
    dft_if_other_bin {f_tone 200e6}
} {
    check $name {
        set deck [file join $work $name.spice]
        synthetic $deck $params
        set a [dft_run $deck [file rootname $deck].log]
        string trim "[dft_off $a a_if 1e-9] [dft_off $a a_rf 0.05]"
    }
}

set dc_only {v_if 0 v_rf 0}
check dft_dc_only {
    set deck [file join $work dft_dc_only.spice]
    synthetic $deck $dc_only
    set a [dft_run $deck [file rootname $deck].log]
    set why {}
    foreach name {a_if a_rf} {
        set read [dict get $a $name]
        if {$read > 1e-6} {lappend why "$name $read V exceeds 1 uV"}
    }
    join $why ", "
}

# With the last point kept the DC offset reads 2 x 0.25 V / 2001 = 0.25 mV.
# The fault deck sits beside the patched copy, so its relative include
# finds the copy and never benches/if_dft.spice.
check dft_dc_only_last_point_kept {
    set fault [file join $work fault]
    file mkdir [file join $fault benches]
    file copy [file join $root benches if_dft.spice] [file join $fault benches]
    exec patch -s -p1 -d $fault \
        -i [file join $root tests faults dft_last_point_kept.patch]
    set deck [file join $fault dft_dc_only.spice]
    synthetic $deck $dc_only
    set a [dft_run $deck [file rootname $deck].log $fault]
    if {[dict get $a a_if] <= 1e-6} {
        return "a_if [dict get $a a_if] V, last point kept, is within 1 uV"
    }
}

#------------------------------------------------------------- ideal mixer ----
need_benches conv $work

foreach {run model swap} {
    ideal        ideal_mixer.spice   0
    swap         ideal_mixer.spice   1
    switch       switch_mixer.spice  0
    switch_swap  switch_mixer.spice  1
} {
    if {[catch {bench_run $run $model $swap} r]} {
        set figures($run) [list error $r]
    } else {
        set figures($run) [list ok $r]
    }
}

proc figure {run name} {
    global figures
    lassign $figures($run) state r
    if {$state ne "ok"} {error $r}
    return [dict get $r $name]
}

# Ideal multiplier, k = 10 /V and RF feedthrough g = 0.05
#   V(RF)             0.02 V x 50 / 100                0.01 V peak
#   V(LOP) - V(LON)   sqrt(2 x 1 mW x 100 ohm)         0.44721 V peak
#   a_if              10 x 0.01 V x 0.44721 V / 2      22.361 mV
#   gain_db           20 log10(22.361 mV / 10 mV)      6.990 dB
#   a_rf              0.05 x 0.01 V                    0.5 mV
#   rf_if_iso_db      20 log10(10 mV / 0.5 mV)         26.021 dB
#   idd_ma            2.5 mA + 1 mA/us x 24.995 ns     2.525 mA
#   settle_ua         1 mA/us x 10 ns                  10.000 uA
set gain_hand 6.990
foreach {name figure hand limit unit} [list \
    ideal_mixer         gain_db       $gain_hand  0.1     dB \
    ideal_mixer_iso     rf_if_iso_db  26.021      0.1     dB \
    ideal_mixer_idd     idd_ma        2.525       0.0025  mA \
    ideal_mixer_settle  settle_ua     10.000      0.1     uA \
] {
    check $name {
        set read [figure ideal $figure]
        if {abs($read - $hand) > $limit} {
            return "$figure reads $read $unit against $hand $unit by hand"
        }
    }
}

# With the drives exchanged the multiplier sees 0.31623 V at RF and
# 14.142 mV across the LO pair, whose product equals the nominal one, so
# only the balun's loss at 1.1 GHz can move the gain. The case is expected
# to fail, and it is kept as the record of that limit of the method.
check swapped {
    set read [figure swap gain_db]
    if {abs($read - $gain_hand) < 1} {
        return "gain_db reads $read dB, within 1 dB of $gain_hand dB"
    }
}

#--------------------------------------------------------- switching mixer ----
# IF = V(RF) sgn(V(LOP) - V(LON)), whose square wave has 4/pi at the LO
#   a_if      0.01 V x (4 / pi) / 2           6.3662 mV
#   gain_db   20 log10(6.3662 mV / 10 mV)     -3.922 dB
# Exchanged, the RF pin carries 0.31623 V, so 30 dB more.
set switch_hand -3.922
check switch_mixer {
    set read [figure switch gain_db]
    if {abs($read - $switch_hand) > 0.1} {
        return "gain_db reads $read dB against $switch_hand dB by hand"
    }
}

check switch_swapped {
    set read [figure switch_swap gain_db]
    if {abs($read - $switch_hand) < 1} {
        return "gain_db reads $read dB, within 1 dB of $switch_hand dB"
    }
}

#--------------------------------------------------- inputs that must fail ----

must_fail missing_log "no simulation log" {
    read_figures [file join $work nokit.log] {gain_db}
}
must_fail garbled_value "'1.2.3' in" {
    read_figures [file join $cases garbled.txt] {gain_db}
}
must_fail missing_figure "has no 'rf_if_iso_db'" {
    read_figures [file join $cases garbled.txt] {idd_ma rf_if_iso_db}
}
must_fail no_block "has no .subckt micromixer block" {
    copy_bench [file join $cases no_block.spice] \
        [file join $cases ideal_mixer.spice] [file join $work no_block.spice]
}
must_fail missing_deck "no generated deck" {
    copy_bench [file join $work nokit.spice] \
        [file join $cases ideal_mixer.spice] [file join $work nokit_copy.spice]
}
must_fail no_lo_source "no source Vlo" {
    swap_drives [split [read_text [file join $cases no_block.spice]] \n]
}
must_fail no_ngspice "ngspice did not run" {
    set ngspice nokit-ngspice
    try {
        run_deck $dft_deck [file join $work no_ngspice.log]
    } finally {
        set ngspice ngspice
    }
}

puts "cases $ncases"
