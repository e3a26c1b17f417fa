namespace eval alcorn::bisect {}

proc alcorn::bisect::around {predicted {half 32e-12}} {
    foreach {name value} [list predicted $predicted half $half] {
        if {![string is double -strict $value]} {
            alcorn::fail "bisection: $name is not a number: '$value'"
        }
    }
    if {$half <= 0} {
        alcorn::fail "bisection: half width must be positive, not $half"
    }
    return [list [expr {$predicted - $half}] [expr {$predicted + $half}]]
}

proc alcorn::bisect::search {trial low high options} {
    set settings [dict create passing {} tolerance 0.5e-12 halvings 16 widenings 4]
    if {[catch {dict size $options}]} {
        alcorn::fail "bisection: options are not a dict: '$options'"
    }
    dict for {key value} $options {
        if {![dict exists $settings $key]} {
            alcorn::fail "bisection: unknown option '$key'"
        }
        dict set settings $key $value
    }
    dict with settings {}

    # CHECK SETTINGS
    if {$passing ni {high low}} {
        alcorn::fail "bisection: option passing must be high or low, not '$passing'"
    }
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        alcorn::fail "bisection: tolerance must be a positive number, not '$tolerance'"
    }
    foreach name {halvings widenings} {
        set count [set $name]
        if {![string is integer -strict $count] || $count < 0} {
            alcorn::fail "bisection: $name must be a count, not '$count'"
        }
    }
    foreach {name value} [list low $low high $high] {
        if {![string is double -strict $value]} {
            alcorn::fail "bisection: $name end is not a number: '$value'"
        }
    }
    if {$low >= $high} {
        alcorn::fail "bisection: low end $low is not below high end $high"
    }

    set trials 0
    set lowResult [Run $trial $low trials]
    set highResult [Run $trial $high trials]

    # WIDEN UNTIL THE BRACKET HOLDS
    # An end on the wrong side moves outward by the current width, which
    # doubles the bracket. Both ends move when both are wrong.
    set wanted [expr {$passing eq "high" ? {fail pass} : {pass fail}}]
    set widened 0
    while {[list $lowResult $highResult] ne $wanted} {
        if {$widened == $widenings} {
            alcorn::fail "bisection: bracket [Ends $low $high] does not hold after $widened widenings\
                (low end gives $lowResult, high end gives $highResult, passing end is $passing)"
        }
        set width [expr {$high - $low}]
        if {$lowResult ne [lindex $wanted 0]} {
            set low [expr {$low - $width}]
            set lowResult [Run $trial $low trials]
        }
        if {$highResult ne [lindex $wanted 1]} {
            set high [expr {$high + $width}]
            set highResult [Run $trial $high trials]
        }
        incr widened
    }

    # HALVE
    set halved 0
    while {$high - $low > $tolerance} {
        if {$halved == $halvings} {
            alcorn::fail "bisection: bracket [Ends $low $high] is still [format %.6g [expr {$high - $low}]] wide\
                after $halved halvings, over the tolerance of $tolerance"
        }
        set middle [expr {($low + $high) / 2.0}]
        set result [Run $trial $middle trials]
        if {($result eq "pass") == ($passing eq "high")} {
            set high $middle
        } else {
            set low $middle
        }
        incr halved
    }

    return [dict create \
        value [expr {$passing eq "high" ? $high : $low}] \
        bracket [list $low $high] \
        trials $trials \
        widenings $widened \
        halvings $halved]
}

proc alcorn::bisect::Ends {low high} {
    format "%.6g %.6g" $low $high
}

proc alcorn::bisect::Run {trial offset countName} {
    upvar 1 $countName count
    incr count
    set result [{*}$trial $offset]
    if {$result ni {pass fail}} {
        alcorn::fail "bisection: trial at offset $offset returned '$result', not pass or fail"
    }
    return $result
}
