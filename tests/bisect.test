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

cleanupTests
