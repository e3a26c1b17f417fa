source [file join [file dirname [info script]] helpers.tcl]

# SYNTHETIC TRIALS
# A setup-like trial passes at or above its boundary, a hold-like one at or
# below. Every call is logged so a test can count the trials.
set calls {}

proc setupTrial {boundary offset} {
    lappend ::calls $offset
    expr {$offset >= $boundary ? "pass" : "fail"}
}

proc holdTrial {boundary offset} {
    lappend ::calls $offset
    expr {$offset <= $boundary ? "pass" : "fail"}
}

proc brokenTrial {offset} {
    alcorn::fail "pipe.sp line 12: ngspice error: 'tran simulation(s) aborted'"
}

proc vagueTrial {offset} {
    return maybe
}

# Result summary with the boundary distance in femtoseconds.
proc summary {result boundary} {
    dict with result {}
    list [format %.0f [expr {($value - $boundary) * 1e15}]] \
        [expr {[lindex $bracket 1] - [lindex $bracket 0] <= 0.5e-12}] \
        $trials $widenings $halvings
}

# AROUND
test around-default {a bracket of plus and minus 32 ps} -body {
    lmap end [alcorn::bisect::around 100e-12] {format %.4g $end}
} -result {6.8e-11 1.32e-10}

test around-half {a bracket of a given half width} -body {
    alcorn::bisect::around 0 5e-12
} -result {-5e-12 5e-12}

test around-bad {half width must be positive} -body {
    flowerror {alcorn::bisect::around 0 0}
} -result {bisection: half width must be positive, not 0}

# SEARCH
test search-setup {setup boundary found within tolerance on the passing side} -body {
    set calls {}
    set result [alcorn::bisect::search {setupTrial 10.3e-12} -32e-12 32e-12 {passing high}]
    list [summary $result 10.3e-12] [setupTrial 10.3e-12 [dict get $result value]] [llength $calls]
} -result {{200 1 9 0 7} pass 10}

test search-hold {hold boundary found within tolerance on the passing side} -body {
    set calls {}
    set result [alcorn::bisect::search {holdTrial -7.7e-12} -32e-12 32e-12 {passing low}]
    list [summary $result -7.7e-12] [holdTrial -7.7e-12 [dict get $result value]]
} -result {{-300 1 9 0 7} pass}

test search-no-widening {a bracket that holds needs two end trials only} -body {
    set calls {}
    alcorn::bisect::search {setupTrial 0} -32e-12 32e-12 {passing high}
    lrange $calls 0 1
} -result {-32e-12 32e-12}

# After two widenings the bracket is 256 ps wide, so nine halvings would
# reach exactly 0.5 ps. The midpoints round to a hair over that, and a tenth
# halving is made.
test search-widen-high {passing end fails, moved up twice} -body {
    set calls {}
    set result [alcorn::bisect::search {setupTrial 100e-12} -32e-12 32e-12 {passing high}]
    list [summary $result 100e-12] [lmap offset [lrange $calls 0 3] {format %.4g $offset}]
} -result {{0 1 14 2 10} {-3.2e-11 3.2e-11 9.6e-11 2.24e-10}}

test search-widen-low {failing end passes, moved down twice} -body {
    set calls {}
    set result [alcorn::bisect::search {setupTrial -100e-12} -32e-12 32e-12 {passing high}]
    list [summary $result -100e-12] [lmap offset [lrange $calls 0 3] {format %.4g $offset}]
} -result {{0 1 14 2 10} {-3.2e-11 3.2e-11 -9.6e-11 -2.24e-10}}

test search-widen-hold {a hold bracket widened at its passing end} -body {
    set result [alcorn::bisect::search {holdTrial -100e-12} -32e-12 32e-12 {passing low}]
    summary $result -100e-12
} -result {0 1 14 2 10}

test search-widen-limit {still wrong after four widenings} -body {
    flowerror {alcorn::bisect::search {setupTrial 1e-9} -32e-12 32e-12 {passing high}}
} -result {bisection: bracket -3.2e-11 9.92e-10 does not hold after 4 widenings (low end gives fail, high end gives fail, passing end is high)}

test search-widen-fewer {a smaller widening limit} -body {
    flowerror {alcorn::bisect::search {setupTrial 100e-12} -32e-12 32e-12 {passing high widenings 1}}
} -result {bisection: bracket -3.2e-11 9.6e-11 does not hold after 1 widenings (low end gives fail, high end gives fail, passing end is high)}

test search-inverted {a bracket wrong at both ends moves both} -body {
    set calls {}
    flowerror {alcorn::bisect::search {holdTrial 0} -32e-12 32e-12 {passing high widenings 1}}
} -result {bisection: bracket -9.6e-11 9.6e-11 does not hold after 1 widenings (low end gives pass, high end gives fail, passing end is high)}

test search-halving-limit {16 halvings suffice, 17 are refused} -body {
    list \
        [dict get [alcorn::bisect::search {setupTrial 10.3e-12} -32e-12 32e-12 {passing high tolerance 1e-15}] halvings] \
        [flowerror {alcorn::bisect::search {setupTrial 10.3e-12} -32e-12 32e-12 {passing high tolerance 0.9e-15}}]
} -result {16 {bisection: bracket 1.02998e-11 1.03008e-11 is still 9.76562e-16 wide after 16 halvings, over the tolerance of 0.9e-15}}

test search-raises {an error inside a trial propagates} -body {
    flowerror {alcorn::bisect::search brokenTrial -32e-12 32e-12 {passing high}}
} -result {pipe.sp line 12: ngspice error: 'tran simulation(s) aborted'}

test search-tcl-error {a Tcl error inside a trial propagates} -body {
    catch {alcorn::bisect::search {setupTrial} -32e-12 32e-12 {passing high}} message
    set message
} -result {wrong # args: should be "setupTrial boundary offset"}

test search-vague {a trial answer other than pass or fail} -body {
    flowerror {alcorn::bisect::search vagueTrial -32e-12 32e-12 {passing high}}
} -result {bisection: trial at offset -32e-12 returned 'maybe', not pass or fail}

test search-no-direction {passing end is required} -body {
    flowerror {alcorn::bisect::search {setupTrial 0} -32e-12 32e-12 {}}
} -result {bisection: option passing must be high or low, not ''}

test search-unknown-option {misspelt option} -body {
    flowerror {alcorn::bisect::search {setupTrial 0} -32e-12 32e-12 {passing high tolerence 1e-12}}
} -result {bisection: unknown option 'tolerence'}

test search-reversed {low end above high end} -body {
    flowerror {alcorn::bisect::search {setupTrial 0} 32e-12 -32e-12 {passing high}}
} -result {bisection: low end 32e-12 is not below high end -32e-12}


# SECANT
# The recorded sweep of the setup of D falling at slews of 0.25 ns: CLK to
# Q against the offset, none where Q did not capture. Between sweep
# points the delay is interpolated linearly. The rule of the flip-flop
# class passes a trial that captures with at most 10 % push-out over the
# relaxed delay of 189.091 ps, so the boundary lies where the delay
# crosses 208.0 ps, between 138 ps (208.606) and 139 ps (206.880).
proc sweep {} {
    set lines [split [string trim [alcorn::readfile [file join $::casedir char pushout setup_fall.txt]]] \n]
    set points [lmap line $lines {expr {[string match #* $line] ? [continue] : $line}}]
    set relaxed [lindex $points 0 2]
    set curve [lsort -real -index 0 [lrange $points 1 end]]
    list $relaxed $curve
}
lassign [sweep] relaxedps curve
set targetps [expr {0.1 * $relaxedps}]
set boundaryps [expr {138 + (208.606 - 1.1 * $relaxedps) / (208.606 - 206.880)}]

# Delay in ps at X ps, or none
proc delayat {x} {
    foreach a [lrange $::curve 0 end-1] b [lrange $::curve 1 end] {
        lassign $a x0 f0 d0
        lassign $b x1 f1 d1
        if {$x >= $x0 && $x <= $x1} {
            if {$d0 eq "none" || $d1 eq "none"} {
                return none
            }
            return [expr {$d0 + ($d1 - $d0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "offset $x ps lies outside the sweep"
}

# A trial on the sweep in seconds; BIAS maps an offset in ps to a reading
# error in ps, as a noisy run would give.
proc sweepTrial {bias offset} {
    lappend ::calls $offset
    set x [expr {$offset * 1e12}]
    set delay [delayat $x]
    if {$delay eq "none"} {
        return {outcome fail pushout {}}
    }
    dict for {at error} $bias {
        if {abs($x - $at) < 0.05} {
            set delay [expr {$delay + $error}]
        }
    }
    set pushout [expr {$delay - $::relaxedps}]
    list outcome [expr {$pushout <= $::targetps ? "pass" : "fail"}] pushout [expr {$pushout * 1e-12}]
}

proc secantOn {predicted {bias {}} {options {passing high}}} {
    set ::calls {}
    set p [expr {$predicted * 1e-12}]
    alcorn::bisect::secant [list sweepTrial $bias] $p [expr {$p - 32e-12}] [expr {$p + 32e-12}] \
        [expr {$::targetps * 1e-12}] $options
}

# Where the result lies against the recorded boundary, in ps: the value
# must pass and the value less 0.5 ps must fail
proc landing {result} {
    set value [expr {[dict get $result value] * 1e12}]
    list [dict get $result method] [expr {$value >= $::boundaryps && $value - 0.5 < $::boundaryps}]
}

test secant-boundary {the recorded boundary by hand: 138.35 ps} -body {
    format %.2f $boundaryps
} -result 138.35

test secant-lands {from a prediction 7 ps off, four trials land within the resolution} -body {
    set result [secantOn 145]
    list {*}[landing $result] [dict get $result trials] [format %.1f [expr {[dict get $result value] * 1e12}]]
} -result {secant 1 4 138.7}

test secant-lands-failing {from a prediction 10 ps to the failing side as well} -body {
    set result [secantOn 128]
    list {*}[landing $result] [dict get $result trials]
} -result {secant 1 4}

# From a prediction 27 ps to the passing side, a second trial that reads
# 1.5 ps of push-out short, as a noisy run would, tilts the secant so that
# its estimate lands 2 ps to the passing side. The trial there passes, so
# does the one 0.5 ps short of it, and the entry goes to the bisection,
# which finds the boundary.
test secant-fallback {an estimate 2 ps to the passing side goes to the bisection} -body {
    secantOn 165
    set second [lindex $calls 1]
    set result [secantOn 165 [list [expr {$second * 1e12}] -1.5]]
    list {*}[landing $result] [dict get $result reason] \
        [format %.1f [expr {[dict get $result estimate] * 1e12 - $boundaryps}]] \
        [expr {[dict get $result trials] > 4}]
} -result {bisection 1 {trial a resolution past the estimate passes} 2.0 1}

# Beyond about 168 ps the delay dips below the relaxed one
test secant-dip {a prediction in the dip has no push-out to fit} -body {
    set result [secantOn 230]
    list {*}[landing $result] [dict get $result reason]
} -result {bisection 1 {no growing push-out at the prediction}}

test secant-no-capture {a prediction where Q does not capture goes to the bisection} -body {
    set result [secantOn 121]
    list {*}[landing $result] [dict get $result reason]
} -result {bisection 1 {no growing push-out at the prediction}}

test secant-bracket {a bracket that never holds fails} -body {
    flowerror {alcorn::bisect::secant {apply {{x} {list outcome pass pushout 1e-12}}} 0 -32e-12 32e-12 10e-12 {passing high}}
} -match glob -result {bisection: bracket * does not hold after 4 widenings*}

# The recovery of SET_B on sg13g2_sdfbbp_1 at typ_1p50V_25C (SET_B slew
# 0.64 ns) was predicted at 113 ps and lies far above; a second trial past
# the bracket leaves a single failing trial 5.4 ps below its high end, too
# close for four widenings to reach 300 ps.
proc farTrial {offset} {
    lappend ::calls $offset
    list outcome [expr {$offset >= 300e-12 ? "pass" : "fail"}] pushout [expr {20e-12 * exp((300e-12 - $offset) / 100e-12)}]
}

test secant-far {ends from one side too close to widen are dropped for the bracket's own} -body {
    set calls {}
    set result [alcorn::bisect::secant farTrial 140e-12 81.4e-12 145.4e-12 20e-12 {passing high}]
    list [dict get $result method] [dict get $result reason] \
        [expr {abs([dict get $result value] - 300e-12) <= 0.5e-12}] [expr {[dict get $result trials] == [llength $calls]}]
} -result {bisection {second trial outside the bracket, ends from one side too close} 1 1}

test secant-far-never {the bracket's own ends that never hold still fail} -body {
    flowerror {alcorn::bisect::secant farTrial 140e-12 81.4e-12 145.4e-12 20e-12 {passing high bisection {widenings 1}}}
} -match glob -result {bisection: bracket 8.14e-11 2.094e-10 does not hold after 1 widenings*}

test secant-crash {a trial that fails as a job stops the search} -body {
    flowerror {alcorn::bisect::secant brokenTrial 0 -32e-12 32e-12 10e-12 {passing high}}
} -result {pipe.sp line 12: ngspice error: 'tran simulation(s) aborted'}

test secant-garbled {a trial that returns no push-out fails} -body {
    flowerror {alcorn::bisect::secant vagueTrial 0 -32e-12 32e-12 10e-12 {passing high}}
} -result {secant: trial at offset 0 returned 'maybe', not an outcome and a push-out}

test secant-bad-target {a push-out target of zero fails} -body {
    flowerror {alcorn::bisect::secant vagueTrial 0 -32e-12 32e-12 0 {passing high}}
} -result {secant: target, resolution, grain, slope and steps must be positive, with least <= most}

# The sweep turned over: passing at low offsets, as a hold whose offset
# counts the other way
proc mirrorTrial {offset} {
    set result [sweepTrial {} [expr {-$offset}]]
    return $result
}

test secant-passing-low {a mirrored curve lands within the resolution on its passing side} -body {
    set ::calls {}
    set result [alcorn::bisect::secant mirrorTrial -145e-12 -177e-12 -113e-12 [expr {$targetps * 1e-12}] {passing low}]
    set value [expr {-[dict get $result value] * 1e12}]
    list [dict get $result method] [expr {$value >= $boundaryps && $value - 0.5 < $boundaryps}] [dict get $result trials]
} -result {secant 1 4}

test search-known {known outcomes are not run again} -body {
    set calls {}
    set result [alcorn::bisect::search {setupTrial 10.3e-12} -32e-12 32e-12 {passing high known {-3.2e-11 fail 3.2e-11 pass}}]
    list [summary $result 10.3e-12] [llength $calls]
} -result {{200 1 7 0 7} 7}

rename farTrial {}
cleanupTests
