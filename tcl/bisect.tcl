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
    set settings [Options bisection {passing {} tolerance 0.5e-12 halvings 16 widenings 4 known {}} $options]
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

    if {[catch {dict size $known}]} {
        alcorn::fail "bisection: known outcomes are not a dict: '$known'"
    }
    # keyed as Run looks them up
    set byoffset {}
    dict for {offset result} $known {
        if {![string is double -strict $offset] || $result ni {pass fail}} {
            alcorn::fail "bisection: known outcome '$offset $result' is not an offset and pass or fail"
        }
        dict set byoffset [format %.9g $offset] $result
    }
    set known $byoffset
    set trials 0
    set lowResult [Run $trial $low trials $known]
    set highResult [Run $trial $high trials $known]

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
            set lowResult [Run $trial $low trials $known]
        }
        if {$highResult ne [lindex $wanted 1]} {
            set high [expr {$high + $width}]
            set highResult [Run $trial $high trials $known]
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
        set result [Run $trial $middle trials $known]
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

# DEFAULTS with OPTIONS over them; an unknown key fails
proc alcorn::bisect::Options {who defaults options} {
    if {[catch {dict size $options}]} {
        alcorn::fail "$who: options are not a dict: '$options'"
    }
    dict for {key value} $options {
        if {![dict exists $defaults $key]} {
            alcorn::fail "$who: unknown option '$key'"
        }
        dict set defaults $key $value
    }
    return $defaults
}

proc alcorn::bisect::Ends {low high} {
    format "%.6g %.6g" $low $high
}

# An outcome already known at exactly this offset is not run again.
proc alcorn::bisect::Run {trial offset countName {known {}}} {
    upvar 1 $countName count
    set key [format %.9g $offset]
    if {[dict exists $known $key]} {
        return [dict get $known $key]
    }
    incr count
    set result [{*}$trial $offset]
    if {$result ni {pass fail}} {
        alcorn::fail "bisection: trial at offset $offset returned '$result', not pass or fail"
    }
    return $result
}

# SECANT
# Near the boundary the logarithm of the push-out is close to linear in
# the offset. The first trial sits at the prediction, the second one a
# Newton step away with a typical slope, and the secant through the two
# gives the estimate. It stands only when a trial half a resolution to
# the passing side of it, rounded to the grain on that side, passes and
# one a resolution further to the failing side fails, so the boundary is
# bracketed as closely as by the bisection. Anything else goes to the
# bisection, which starts from the closest pass and fail seen so far
# inside the bracket.
#
# TRIAL returns {outcome pass|fail pushout SECONDS}, the push-out empty
# when the output did not cross. TARGET is the push-out that the pass
# rule allows.
proc alcorn::bisect::secant {trial predicted low high target options} {
    set settings [Options secant {passing {} resolution 0.5e-12 grain 0.1e-12 slope 0.095e12 \
        least 2e-12 most 16e-12 bisection {}} $options]
    dict with settings {}
    if {$passing ni {high low}} {
        alcorn::fail "secant: option passing must be high or low, not '$passing'"
    }
    foreach {name value} [list predicted $predicted low $low high $high target $target resolution $resolution \
        grain $grain slope $slope least $least most $most] {
        if {![string is double -strict $value]} {
            alcorn::fail "secant: $name is not a number: '$value'"
        }
    }
    if {$low >= $high} {
        alcorn::fail "secant: low end $low is not below high end $high"
    }
    if {$target <= 0 || $resolution <= 0 || $grain <= 0 || $slope <= 0 || $least <= 0 || $most < $least} {
        alcorn::fail "secant: target, resolution, grain, slope and steps must be positive, with least <= most"
    }
    # toward the passing side
    set sign [expr {$passing eq "high" ? 1 : -1}]
    set seen {}
    set trials 0

    set reason {}
    set estimate {}
    set x1 [expr {min(max($predicted, $low), $high)}]
    set first [Measured $trial $x1 seen trials]
    set p1 [dict get $first pushout]
    if {$p1 eq {} || $p1 <= 0} {
        set reason "no growing push-out at the prediction"
    } else {
        set step [expr {$sign * (log($p1) - log($target)) / $slope}]
        set size [expr {min(max(abs($step), $least), $most)}]
        set direction [expr {$step > 0 ? 1 : ($step < 0 ? -1 : $sign)}]
        set x2 [expr {$x1 + $direction * $size}]
        if {$x2 < $low || $x2 > $high} {
            set reason "second trial outside the bracket"
        } else {
            set p2 [dict get [Measured $trial $x2 seen trials] pushout]
            if {$p2 eq {} || $p2 <= 0} {
                set reason "no growing push-out at the second trial"
            } elseif {($p2 - $p1) * $sign * ($x2 - $x1) >= 0} {
                set reason "push-out does not grow toward the failing side"
            } else {
                set estimate [expr {$x1 + (log($target) - log($p1)) * ($x2 - $x1) / (log($p2) - log($p1))}]
                set centred [expr {$estimate + $sign * $resolution / 2}]
                set rounded [expr {$sign > 0 ? ceil($centred / $grain) * $grain : floor($centred / $grain) * $grain}]
                set beyond [expr {$rounded - $sign * $resolution}]
                if {$rounded < $low || $rounded > $high || $beyond < $low || $beyond > $high} {
                    set reason "estimate outside the bracket"
                } elseif {[Outcome $trial $rounded seen trials] ne "pass"} {
                    set reason "trial at the estimate fails"
                } elseif {[Outcome $trial $beyond seen trials] ne "fail"} {
                    set reason "trial a resolution past the estimate passes"
                } else {
                    return [dict create value $rounded method secant trials $trials \
                        bracket [lsort -real [list $rounded $beyond]]]
                }
            }
        }
    }

    # FALLBACK
    # The closest pass and fail already seen start the bisection, and the
    # seen outcomes are not run again.
    set pass {}
    dict for {offset result} $seen {
        if {[dict get $result outcome] eq "pass" && $offset >= $low && $offset <= $high
            && ($pass eq {} || $sign * $offset < $sign * $pass)} {
            set pass $offset
        }
    }
    set fail {}
    dict for {offset result} $seen {
        if {[dict get $result outcome] eq "fail" && $offset >= $low && $offset <= $high
            && ($pass eq {} || $sign * $offset < $sign * $pass)
            && ($fail eq {} || $sign * $offset > $sign * $fail)} {
            set fail $offset
        }
    }
    set ends [list $low $high]
    if {$pass ne {}} {
        lset ends [expr {$sign > 0 ? 1 : 0}] $pass
    }
    if {$fail ne {}} {
        lset ends [expr {$sign > 0 ? 0 : 1}] $fail
    }
    set known [dict map {offset result} $seen {dict get $result outcome}]
    set Outcomeonly::count 0
    set search [dict merge $bisection [dict create passing $passing tolerance $resolution known $known]]
    if {[catch {search [list alcorn::bisect::Outcomeonly $trial] {*}$ends $search} result options]} {
        set Outcomeonly::last $Outcomeonly::count
        # Ends drawn from the outcomes of one side can lie so close that
        # their widenings never reach the boundary; the bracket's own ends
        # are widened next, with what was seen kept.
        if {$ends eq [list $low $high] || ![string match "bisection: bracket * does not hold *" $result]} {
            return -options $options $result
        }
        set result [search [list alcorn::bisect::Outcomeonly $trial] $low $high $search]
        set reason "$reason, ends from one side too close"
        dict set result trials [expr {[dict get $result trials] + $Outcomeonly::last}]
    }
    dict set result trials [expr {$trials + [dict get $result trials]}]
    dict set result method bisection
    dict set result reason $reason
    if {$estimate ne {}} {
        dict set result estimate $estimate
    }
    return $result
}

proc alcorn::bisect::Measured {trial offset seenName countName} {
    upvar 1 $seenName seen $countName count
    incr count
    set result [{*}$trial $offset]
    if {[catch {dict get $result outcome} outcome] || $outcome ni {pass fail}
        || [catch {dict get $result pushout} pushout] || ($pushout ne {} && ![string is double -strict $pushout])} {
        alcorn::fail "secant: trial at offset $offset returned '$result', not an outcome and a push-out"
    }
    dict set seen $offset $result
    return $result
}

proc alcorn::bisect::Outcome {trial offset seenName countName} {
    upvar 1 $seenName seen $countName count
    return [dict get [Measured $trial $offset seen count] outcome]
}

# Trials run by the fallback's searches, counted so that a search given
# up on still counts its trials
namespace eval alcorn::bisect::Outcomeonly {
    variable count 0
    variable last 0
}

proc alcorn::bisect::Outcomeonly {trial offset} {
    incr Outcomeonly::count
    set result [{*}$trial $offset]
    if {[catch {dict get $result outcome} outcome]} {
        alcorn::fail "secant: trial at offset $offset returned '$result', not an outcome"
    }
    return $outcome
}

# STEPPING OUT
# From an offset that passed in another history: a trial there, and
# where it fails, trials STEP, 2 STEP, 4 STEP and onward to the passing
# side until one passes, then a bisection within the last step. A
# boundary a fraction of a step beyond the start costs one more trial.
proc alcorn::bisect::stepout {trial start options} {
    set settings [Options stepout {passing {} step 0.5e-12 steps 13 tolerance 0.5e-12} $options]
    dict with settings {}
    if {$passing ni {high low}} {
        alcorn::fail "stepping out: option passing must be high or low, not '$passing'"
    }
    foreach {name value} [list start $start step $step tolerance $tolerance] {
        if {![string is double -strict $value]} {
            alcorn::fail "stepping out: $name is not a number: '$value'"
        }
    }
    if {$step <= 0 || $tolerance <= 0} {
        alcorn::fail "stepping out: step and tolerance must be positive, not $step and $tolerance"
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        alcorn::fail "stepping out: steps must be a count of at least 1, not '$steps'"
    }
    set sign [expr {$passing eq "high" ? 1 : -1}]
    set trials 0
    if {[Run $trial $start trials] eq "pass"} {
        return [dict create value $start moved 0 trials $trials steps 0]
    }
    set failed $start
    set distance $step
    for {set k 1} {$k <= $steps} {incr k} {
        set offset [expr {$start + $sign * $distance}]
        if {[Run $trial $offset trials] eq "pass"} {
            lassign [lsort -real [list $failed $offset]] low high
            set known [dict create $failed fail $offset pass]
            set found [search $trial $low $high [dict create passing $passing tolerance $tolerance widenings 0 known $known]]
            return [dict create value [dict get $found value] moved 1 \
                trials [expr {$trials + [dict get $found trials]}] steps $k]
        }
        set failed $offset
        set distance [expr {2 * $distance}]
    }
    alcorn::fail [format "stepping out: no trial passes within %.6g of %.6g after %d steps" \
        [expr {$distance / 2}] $start $steps]
}
