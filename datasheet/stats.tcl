#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# stats.tcl  Monte Carlo statistics of the sampled rows
#------------------------------------------------------------------------------
# Verdicts and worst figures stay signoff's own. The worst sample found
# here is only held to the row's figure in report.json, to 4 significant
# digits because signoff prints 6.

package require json
package require csv

namespace eval stats {
    variable columns {row where value unit netlist}
}

#------------------------------------------------------------------ input ----

proc stats::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $what file '$path'"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc stats::number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# Name, limit sense and sample count of every [[spec]] block. Only the keys
# needed here are read, and the lines of multi-line strings are passed over.
proc stats::read_limits {path} {
    set specs [dict create]
    set block ""
    set inside 0
    set quoted 0
    set number 0
    foreach line [split [read_file $path limits] \n] {
        incr number
        if {[regexp -all {"""} $line] % 2} {set quoted [expr {!$quoted}]}
        if {$quoted} continue
        set line [string trim $line]

        # table header
        if {[regexp {^\[\[?\s*[\w.-]+\s*\]\]?\s*(#.*)?$} $line]} {
            if {$inside} {set specs [add_spec $specs $block $path]}
            set inside [regexp {^\[\[\s*spec\s*\]\]} $line]
            set block [dict create line $number]
            continue
        }
        if {!$inside} continue

        # keys of one row
        if {![regexp {^(name|min|max|samples|statistic)\s*=\s*(.*)$} $line \
                -> key value]} {
            continue
        }
        if {$key in {name statistic}} {
            if {![regexp {^"([^"]*)"\s*(#.*)?$} $value -> value]} {
                error "$path line $number: $key is not a quoted string"
            }
        } else {
            regsub {\s*#.*$} $value "" value
            set value [string map {_ ""} $value]
            if {![number $value]} {
                error "$path line $number: $key '$value' is not a number"
            }
        }
        dict set block $key $value
    }
    if {$inside} {set specs [add_spec $specs $block $path]}
    return $specs
}

proc stats::add_spec {specs block path} {
    if {![dict exists $block name]} {
        error "$path line [dict get $block line]: \[\[spec\]\] has no name"
    }
    set name [dict get $block name]
    if {[dict exists $specs $name]} {
        error "$path line [dict get $block line]: row $name is written twice"
    }
    dict set specs $name $block
    return $specs
}

# Lines of values.csv as dicts of its columns
proc stats::read_values {path} {
    variable columns
    set lines [split [read_file $path values] \n]
    set header [csv::split [string trimright [lindex $lines 0] \r]]
    foreach column $columns {
        set at($column) [lsearch -exact $header $column]
        if {$at($column) < 0} {
            error "$path has no column '$column' in its header line"
        }
    }

    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {$line eq ""} continue
        if {[catch {csv::split $line} fields]
                || [llength $fields] != [llength $header]} {
            error "$path line $number is not parsed: '$line'"
        }
        set record [dict create line $number]
        foreach column $columns {
            dict set record $column [lindex $fields $at($column)]
        }
        if {![number [dict get $record value]]} {
            error "$path line $number: value '[dict get $record value]'\
                of [dict get $record row] is not a number"
        }
        lappend records $record
    }
    return $records
}

proc stats::read_figures {path} {
    set text [read_file $path report]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not JSON: [regsub -all {\s+} $report " "]"
    }
    if {[catch {dict exists $report figures}] || ![dict exists $report figures]} {
        error "$path has no figures"
    }
    return [dict get $report figures]
}

#------------------------------------------------------------- statistics ----

proc stats::median {values} {
    set sorted [lsort -real $values]
    set n [llength $sorted]
    set middle [expr {$n / 2}]
    if {$n % 2} {return [lindex $sorted $middle]}
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# Sample standard deviation, over n - 1
proc stats::sigma {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($n - 1))}
}

# Greatest sample under a max limit, least under a min limit; the first
# one read wins a tie
proc stats::worst {samples sense} {
    set worst [lindex $samples 0]
    foreach sample [lrange $samples 1 end] {
        set value [dict get $sample value]
        set held [dict get $worst value]
        if {$sense eq "max" ? $value > $held : $value < $held} {
            set worst $sample
        }
    }
    return $worst
}

# The samples of every sampled row, by row and netlist in the order read
proc stats::sampled {records specs path} {
    set groups [dict create]
    foreach record $records {
        set row [dict get $record row]
        if {![dict exists $specs $row]} {
            error "$path line [dict get $record line]: row $row is not in\
                the limits file"
        }
        if {![regexp {^\S+ sample \d+$} [dict get $record where]]} continue
        set key [list $row [dict get $record netlist]]
        if {[dict exists $groups $key]} {
            foreach sample [dict get $groups $key] {
                if {[dict get $sample where] eq [dict get $record where]} {
                    error "$path line [dict get $record line]: $row has\
                        '[dict get $record where]' twice"
                }
            }
        }
        dict lappend groups $key $record
    }
    if {[dict size $groups] == 0} {error "$path holds no sampled row"}
    return $groups
}

proc stats::sense {spec} {
    set row [dict get $spec name]
    if {[dict exists $spec statistic]} {
        error "$row is judged on its [dict get $spec statistic], not on its\
            worst sample"
    }
    if {![dict exists $spec samples]} {
        error "$row has samples in the values file but no samples in the\
            limits file"
    }
    set senses {}
    foreach key {min max} {
        if {[dict exists $spec $key]} {lappend senses $key}
    }
    if {[llength $senses] != 1} {
        error "$row needs exactly one of min and max to have a worst sample"
    }
    return [lindex $senses 0]
}

# Statistics of one row's samples
proc stats::summary {samples sense} {
    set row [dict get [lindex $samples 0] row]
    set unit [dict get [lindex $samples 0] unit]
    if {[llength $samples] < 2} {
        error "$row has [llength $samples] sample, fewer than 2"
    }
    foreach sample $samples {
        if {[dict get $sample unit] ne $unit} {
            error "$row has samples in $unit and in [dict get $sample unit]"
        }
    }
    set values [lmap sample $samples {dict get $sample value}]
    set worst [worst $samples $sense]
    dict create samples [llength $values] unit $unit \
        median [median $values] sigma [sigma $values] \
        least [tcl::mathfunc::min {*}$values] \
        greatest [tcl::mathfunc::max {*}$values] \
        worst [dict get $worst value] where [dict get $worst where]
}

#-------------------------------------------------------------- agreement ----

# Schematic samples answer to the row's schematic item, extracted ones to
# the row itself
proc stats::figure_key {row netlist} {
    if {$netlist eq "schematic"} {return spec.$row.schematic}
    return spec.$row
}

# Within half a unit of the fourth digit. The bound is widened by a part in
# 1e9 so that a difference of exactly half a unit, which binary arithmetic
# can read a little over, still agrees.
proc stats::agrees {a b} {
    set scale [expr {max(abs($a), abs($b))}]
    if {$scale == 0} {return 1}
    set digit [expr {10.0 ** (floor(log10($scale)) - 3)}]
    expr {abs($a - $b) <= 0.5 * $digit * (1 + 1e-9)}
}

#----------------------------------------------------------------- output ----

# Four significant digits, without an exponent over the usual range
proc stats::show {x} {
    if {$x == 0} {return 0}
    set places [expr {3 - int(floor(log10(abs($x))))}]
    if {$places > 6} {return [format %.4g $x]}
    if {$places < 0} {set places 0}
    format %.${places}f $x
}

proc stats::columns {table} {
    set widths {}
    foreach fields $table {
        set i 0
        foreach field $fields {
            set width [string length $field]
            if {$i >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $i]} {
                lset widths $i $width
            }
            incr i
        }
    }
    lmap fields $table {
        set padded {}
        foreach field $fields width $widths {
            lappend padded [format %-*s $width $field]
        }
        string trimright [join $padded "  "]
    }
}

#------------------------------------------------------------------- main ----

# Result {ok lines} of one run's files
proc stats::check {values report limits} {
    set specs [read_limits $limits]
    set records [read_values $values]
    set figures [read_figures $report]

    set ok 1
    set table {}
    dict for {key samples} [sampled $records $specs $values] {
        lassign $key row netlist
        set s [summary $samples [sense [dict get $specs $row]]]
        set figure_key [figure_key $row $netlist]
        if {![dict exists $figures $figure_key]} {
            error "$report has no figure $figure_key"
        }
        set figure [dict get $figures $figure_key]
        if {![number $figure]} {
            error "$report: figure $figure_key '$figure' is not a number"
        }
        if {[agrees [dict get $s worst] $figure]} {
            set verdict "agrees with signoff"
        } else {
            set verdict "disagrees with signoff ($figure_key $figure)"
            set ok 0
        }
        set label [expr {$netlist eq "schematic" ? $row : "$row $netlist"}]
        set unit [dict get $s unit]
        lappend table [list "stats $label" \
            "samples [dict get $s samples]" \
            "median [show [dict get $s median]] $unit" \
            "sigma [show [dict get $s sigma]] $unit" \
            "least [show [dict get $s least]]" \
            "greatest [show [dict get $s greatest]]" \
            "worst [show [dict get $s worst]] ([dict get $s where])" \
            $verdict]
    }
    return [list $ok [columns $table]]
}

proc stats::main {argv} {
    set usage "usage: tclsh datasheet/stats.tcl -values FILE -report FILE\
        -limits FILE"
    if {[llength $argv] % 2} {error $usage}
    set options [dict create]
    foreach {option value} $argv {
        if {$option ni {-values -report -limits}} {
            error "unknown option '$option', $usage"
        }
        dict set options $option $value
    }
    foreach option {-values -report -limits} {
        if {![dict exists $options $option]} {error "no $option, $usage"}
    }

    lassign [check [dict get $options -values] [dict get $options -report] \
        [dict get $options -limits]] ok lines
    foreach line $lines {puts $line}
    puts "stats: [expr {$ok ? {pass} : {FAIL}}]"
    return $ok
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stats::main $argv} ok]} {
        puts "stats: [regsub -all {\s+} $ok " "]"
        exit 1
    }
    exit [expr {!$ok}]
}
