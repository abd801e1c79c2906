#------------------------------------------------------------------------------
# params.tcl  Parameter checks of the primitives
#------------------------------------------------------------------------------
# The spec argument is a list of {name kind ?default?}. An entry without a
# default is required. Kinds:
#   {um MIN}          number >= MIN (um)
#   {int MIN MAX}     integer in [MIN, MAX]
#   net               a letter, then letters, digits or _
#   bool              0 or 1
#   {device CLASS..}  kit device whose class is one of CLASS
#   rect              {x0 y0 x1 y1} (um), x0 < x1 and y0 < y1
#   points            {x0 y0 x1 y1 ...} (um), two points or more
#   {enum V..}        one of the words V

namespace eval cesmo::lib {
    # Checked dict with defaults filled in
    proc params {caller given spec} {
        if {[catch {dict size $given}]} {
            error "$caller: parameters must be a dict of name value pairs,\
                got '$given'"
        }
        set known {}
        set out [dict create]
        foreach entry $spec {
            lassign $entry name kind
            lappend known $name
            if {[dict exists $given $name]} {
                set value [dict get $given $name]
            } elseif {[llength $entry] >= 3} {
                set value [lindex $entry 2]
            } else {
                error "$caller: parameter '$name' is missing"
            }
            dict set out $name [check_value $caller $name $kind $value]
        }
        foreach name [dict keys $given] {
            if {$name ni $known} {
                error "$caller: unknown parameter '$name' (known:\
                    [join $known {, }])"
            }
        }
        return $out
    }

    # One value against its kind
    proc check_value {caller name kind value} {
        set what [lindex $kind 0]
        switch -- $what {
            um {
                set min [lindex $kind 1]
                # string is double accepts NaN and Inf, which hold an n.
                if {![string is double -strict $value]
                    || [string match -nocase *n* $value]} {
                    error "$caller: parameter '$name' = '$value' is not a\
                        number of um"
                }
                if {$value < $min} {
                    error "$caller: parameter '$name' = $value um is under\
                        its minimum $min um"
                }
                return $value
            }
            int {
                lassign $kind - min max
                if {![string is entier -strict $value]} {
                    error "$caller: parameter '$name' = '$value' is not an\
                        integer"
                }
                if {$value < $min || $value > $max} {
                    error "$caller: parameter '$name' = $value is outside\
                        $min to $max"
                }
                return [expr {$value + 0}]
            }
            net {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                    error "$caller: parameter '$name' = '$value' is not a net\
                        name (a letter, then letters, digits or _)"
                }
                return $value
            }
            bool {
                if {$value ni {0 1}} {
                    error "$caller: parameter '$name' = '$value' is not 0 or 1"
                }
                return $value
            }
            device {
                set info [cesmo::kit::device_info $caller $value]
                set classes [lrange $kind 1 end]
                if {[dict get $info class] ni $classes} {
                    error "$caller: parameter '$name' = '$value' is a\
                        [dict get $info class] device; this primitive draws\
                        only [join $classes {, }]"
                }
                return $value
            }
            rect {
                if {[catch {llength $value} n] || $n != 4} {
                    error "$caller: parameter '$name' = '$value' is not\
                        {x0 y0 x1 y1}"
                }
                foreach v $value {
                    if {![string is double -strict $v]
                        || [string match -nocase *n* $v]} {
                        error "$caller: parameter '$name' = '$value' holds\
                            '$v', not a number of um"
                    }
                }
                lassign $value x0 y0 x1 y1
                if {$x0 >= $x1 || $y0 >= $y1} {
                    error "$caller: parameter '$name' = '$value' is empty or\
                        turned over (needs x0 < x1 and y0 < y1)"
                }
                return $value
            }
            points {
                if {[catch {llength $value} n] || $n < 4 || $n % 2} {
                    error "$caller: parameter '$name' = '$value' is not a\
                        list of two or more points x y"
                }
                foreach v $value {
                    if {![string is double -strict $v]
                        || [string match -nocase *n* $v]} {
                        error "$caller: parameter '$name' holds '$v', not a\
                            number of um"
                    }
                }
                return $value
            }
            enum {
                set allowed [lrange $kind 1 end]
                if {$value ni $allowed} {
                    error "$caller: parameter '$name' = '$value' is not one of\
                        [join $allowed {, }]"
                }
                return $value
            }
            default {
                error "$caller: parameter '$name' has an unknown kind '$kind'\
                    in the primitive's own spec"
            }
        }
    }

    # W and L against kit minimum
    proc check_size {caller device w l} {
        set info [cesmo::kit::device_info $caller $device]
        if {[dict exists $info wmin] && $w < [dict get $info wmin]} {
            error "$caller: W = $w um is under the kit's minimum\
                [dict get $info wmin] um for $device"
        }
        if {$l < [dict get $info lmin]} {
            error "$caller: L = $l um is under the kit's minimum\
                [dict get $info lmin] um for $device"
        }
    }
}
