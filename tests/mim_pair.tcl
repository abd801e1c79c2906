#------------------------------------------------------------------------------
# mim_pair.tcl  Method checks of the LO coupling pair bench
#------------------------------------------------------------------------------

set root [pwd]
set prefix mim_pair
source [file join $root tests lib.tcl]
source [file join $root sizing gmid_run.tcl]
set work [file join $root build tests mim_pair]
set bench [file join $root benches prim mim_pair.spice]
file delete -force $work
file mkdir $work

# The bench at typ with its cell replaced by two capacitors of c1 and c2 fF
proc pair_run {name c1 c2} {
    global bench work
    set dir [file join $work $name]
    file mkdir $dir
    write_text [file join $dir corner.spice] \
        [corner_spice [dict create name typ process tt vdd 3.3 temp 27]]
    set text [read_text $bench]
    set model [format "Ca a1 bot1 %.6gf\nCb a2 bot2 %.6gf" $c1 $c2]
    if {[regsub -line {^Xdut .*$} $text $model text] != 1} {
        error "no Xdut line in $bench"
    }
    regsub {\n} $text "\n.include corner.spice\n.option klu\n.param vdd = 3.3\n" text
    write_text [file join $dir run.sp] $text
    run_deck run.sp [file join $dir run.log] $dir
    read_figures [file join $dir run.log] {cff_va1 cff_va2 cff_vsa1 ratio_err_pct value_err_pct}
}

# The bench's figures against the same arithmetic done here on its readings
proc by_hand {f} {
    set c1 [expr {double([dict get $f cff_va1])}]
    set c2 [expr {double([dict get $f cff_va2])}]
    set cs [expr {double([dict get $f cff_vsa1])}]
    list [expr {100 * abs($c1 / $c2 - 1)}] \
        [expr {100 * max(abs($c1 / $cs - 1), abs($c2 / $cs - 1))}]
}

#------------------------------------------------------------------ known ----
# 5500 fF against 5445 fF reads 1.0101 %, in both orders, and the value
# error is the farther of the two from the schematic's three units
foreach {name c1 c2 ratio} {
    ratio_ab  5500 5445 1.0101
    ratio_ba  5445 5500 1.0000
} {
    check $name {
        set f [pair_run $name $c1 $c2]
        lassign [by_hand $f] r v
        set why ""
        if {abs([dict get $f cff_va1] - $c1) > 0.01 * $c1} {
            set why "read [dict get $f cff_va1] fF for $c1 fF"
        } elseif {abs([dict get $f ratio_err_pct] - $r) > 1e-4 * $r
                  || abs([dict get $f ratio_err_pct] - $ratio) > 1e-3} {
            set why "ratio error [dict get $f ratio_err_pct] %, worked out $r % ($ratio %)"
        } elseif {abs([dict get $f value_err_pct] - $v) > 1e-4 * $v} {
            set why "value error [dict get $f value_err_pct] %, worked out $v %"
        }
        set why
    }
}

# The MIM units' 2 fF/um2: 3 x 30 um x 30 um is 5400 fF within 10 %
check schematic_units {
    set f [pair_run units 5400 5400]
    set cs [expr {double([dict get $f cff_vsa1])}]
    expr {abs($cs - 5400) <= 540 ? "" : "the schematic's units read $cs fF"}
}

# No cell in the deck: the run must fail
must_fail no_cell "ngspice" {
    set dir [file join $work no_cell]
    file mkdir $dir
    set text [read_text $bench]
    regsub -line {^Xdut .*$} $text "" text
    write_text [file join $dir run.sp] $text
    run_deck run.sp [file join $dir run.log] $dir
    read_figures [file join $dir run.log] {ratio_err_pct value_err_pct}
}

puts "cases $ncases"
