source [file join [file dirname [info script]] helpers.tcl]
set globals [info globals]

# A recorded sweep: supplies and slopes of a file of pairs
proc sweep {name} {
    set supplies {}
    set slopes {}
    foreach line [split [string trim [alcorn::readfile [file join $::casedir inversion $name]]] \n] {
        if {[string index $line 0] eq "#"} continue
        lassign $line supply slope
        lappend supplies $supply
        lappend slopes $slope
    }
    return [list $supplies $slopes]
}

# A slope that is linear in the supply and crosses zero at CROSSING
proc linear {crossing gain supply} {
    return [expr {$gain * ($supply - $crossing)}]
}

# SWEEP
test supplies-1 {eighteen supplies from 0.80 V to 1.65 V} -body {
    set supplies [alcorn::inversion::supplies]
    list [llength $supplies] [lindex $supplies 0] [lindex $supplies 1] [lindex $supplies end]
} -result {18 0.800 0.850 1.650}

# BRACKETS
test brackets-1 {the recorded sweep of CLK to Q rising changes sign once} -body {
    alcorn::inversion::brackets {*}[sweep clk-q-rise-typ.txt] recorded
} -result {{1.350 1.400 -0.003456 0.026907}}

test brackets-2 {a sweep that keeps its sign gives no bracket} -body {
    alcorn::inversion::brackets {0.8 0.85 0.9 0.95} {-1.8 -1.2 -0.9 -0.6} kept
} -result {}

test brackets-3 {a sweep that changes sign twice gives both brackets, in rising supply} -body {
    alcorn::inversion::brackets {0.8 0.85 0.9 0.95 1.0} {-0.5 0.2 0.4 0.1 -0.3} twice
} -result {{0.8 0.85 -0.5 0.2} {0.95 1.0 0.1 -0.3}}

test brackets-4 {a slope that falls through zero, the other sense} -body {
    alcorn::inversion::brackets {1.2 1.25 1.3} {0.3 0.1 -0.2} falling
} -result {{1.25 1.3 0.1 -0.2}}

test brackets-5 {a slope of exactly zero closes the bracket on its supply} -body {
    alcorn::inversion::brackets {1.2 1.25 1.3} {-0.3 0 0.2} zero
} -result {{1.2 1.25 -0.3 0}}

test brackets-6 {a garbled slope fails} -body {
    flowerror {alcorn::inversion::brackets {1.2 1.25 1.3} {-0.3 O.1 0.2} garbled}
} -result {garbled: 'O.1' is not a number}

test brackets-7 {a missing run leaves a slope short and fails} -body {
    flowerror {alcorn::inversion::brackets {1.2 1.25 1.3} {-0.3 0.2} missing}
} -result {missing: 2 slopes for 3 supplies}

test brackets-8 {supplies out of order fail} -body {
    flowerror {alcorn::inversion::brackets {1.2 1.3 1.25} {-0.3 0.1 0.2} order}
} -result {order: supplies do not rise at 1.3 V}

# NARROWING
test narrow-1 {a rising slope is narrowed to 5 mV around its zero in four halvings} -body {
    lassign [alcorn::inversion::narrow {1.35 1.40 -0.05 0.2} {linear 1.3617 4.0} 0.005] low high below above runs
    list $low $high [expr {$low <= 1.3617 && 1.3617 <= $high}] [expr {$high - $low <= 0.005}] [expr {$below < 0 && $above > 0}] $runs
} -result {1.3594 1.3625 1 1 1 4}

test narrow-2 {a falling slope, the other order} -body {
    lassign [alcorn::inversion::narrow {1.10 1.15 0.08 -0.12} {linear 1.1234 -4.0} 0.005] low high below above runs
    list $low $high [expr {$below > 0 && $above < 0}] $runs
} -result {1.1219 1.1250 1 4}

test narrow-3 {a bracket just wider than the resolution takes one halving} -body {
    lindex [alcorn::inversion::narrow {1.2 1.2051 -0.01 0.01} {linear 1.2040 1.0} 0.005] end
} -result 1

test narrow-4 {a bracket at the resolution takes none} -body {
    lindex [alcorn::inversion::narrow {1.2 1.205 -0.01 0.01} {linear 1.2040 1.0} 0.005] end
} -result 0

test narrow-5 {a slope of exactly zero at a midpoint ends there} -body {
    alcorn::inversion::narrow {1.2 1.3 -0.1 0.1} {linear 1.25 2.0} 0.005
} -result {1.2500 1.2500 0.0 0.0 1}

# REPORT ROWS
set result {cell sg13g2_dfrbp_1 process typ point {0.4851 0.039} chosen {} arcs {
    CLK-Q-rise {brackets {{low 1.3532 high 1.3563 below -0.0014 above 0.0007 coarse {1.350 1.400}
        beside {1.3532 {slope25 -0.0068 delay-55 0.3626 delay150 0.3623} 1.3563 {slope25 -0.0049 delay-55 0.3609 delay150 0.3611}}}}
        runs 52 ends {-1.81 0.12} sweep {}}
    RESET_B-Q-fall {brackets {} runs 36 ends {-1.2 -0.4} sweep {}}
}}

test rows-1 {one row per bracket with its extrapolations, and a row for an arc without one} -body {
    alcorn::inversion::rows $result
} -result {{| typ | sg13g2_dfrbp_1 | CLK to Q | rise | 1.3532 to 1.3563 V | -0.0014, +0.0007 | -0.0068, -0.0049 | 0.3626 / 0.3623, 0.3609 / 0.3611 | 52 |} {| typ | sg13g2_dfrbp_1 | RESET_B to Q | fall | none: -1.2000 ps/K at 0.80 V, -0.4000 ps/K at 1.65 V | | | | 36 |}}

test committed-1 {the bracket of an arc read back from a report} -body {
    set text "| process | cell |\n[join [alcorn::inversion::rows $result] \n]\n"
    alcorn::inversion::committed $text typ sg13g2_dfrbp_1 CLK-Q-rise report.md
} -result {1.3532 1.3563}

test committed-2 {an arc the report lacks fails} -body {
    flowerror {alcorn::inversion::committed "| typ | sg13g2_dfrbp_1 | CLK to Q | fall | 1.1 to 1.2 V |\n" typ sg13g2_dfrbp_1 CLK-Q-rise report.md}
} -result {report.md: no row of typ sg13g2_dfrbp_1 CLK-Q-rise}

test committed-3 {an arc without a bracket in the report fails by line} -body {
    set text "| typ | sg13g2_dfrbp_1 | RESET_B to Q | fall | none: -1.2000 ps/K at 0.80 V |\n"
    flowerror {alcorn::inversion::committed $text typ sg13g2_dfrbp_1 RESET_B-Q-fall report.md}
} -result {report.md:1: no bracket in 'none: -1.2000 ps/K at 0.80 V'}

# SECOND DECK
# By hand: a 20 % to 80 % slew of 0.3 ns is a 0.5 ns ramp, so the clock
# runs from 10 ns to 10.5 ns, and both thresholds lie at half of 1.2 V.
test seconddeck-1 {the clock ramp and the 50 % levels of the second deck} -body {
    set deck [alcorn::inversion::seconddeck sg13g2_dfrbp_1 nokit.spice mos_tt 1.2 25 0.3e-9 0.039]
    regexp -all -inline -line {^(?:Vc .*|Vd .*|Cq .*|meas tran delay .*|\.temp .*)$} $deck
} -result {{.temp 25} {Vd d 0 1.2} {Vc clk 0 PWL(0 0 10n 0 10.5n 1.2)} {Cq q 0 0.039p} {meas tran delay trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1}}

test seconddeck-2 {a latch has no second deck} -body {
    flowerror {alcorn::inversion::seconddeck sg13g2_dlhq_1 nokit.spice mos_tt 1.2 25 0.3e-9 0.039}
} -result {sg13g2_dlhq_1: the second simulation times flip-flops only}

test process-1 {an unknown process is a usage error} -body {
    list [catch {alcorn::inversion::setup sg13g2_dfrbp_1 nokit} message options] $message [dict get $options -errorcode]
} -result {1 {PROCESS must be typ, slow or fast, not 'nokit'} {ALCORN USAGE}}

# CLEANUP
foreach name {sweep linear} {
    rename $name {}
}
apply {{keep} {
    foreach name [info globals] {
        if {$name ni $keep} {
            unset ::$name
        }
    }
}} $globals
cleanupTests
