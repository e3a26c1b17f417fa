source [file join [file dirname [info script]] helpers.tcl]
set globals [info globals]

# Records of delays in ps per step for q2 q5 q10 q20 q80 rest; a dash is
# a trial without an output edge
proc delays {q2 q5 q10 q20 q80 rest} {
    set records {}
    foreach history {q2 q5 q10 q20 q80 rest} values [list $q2 $q5 $q10 $q20 $q80 $rest] {
        dict set records $history [lmap value $values {
            expr {$value eq "-" ? [list swing 0.0] : [list delay [expr {$value * 1e-12}]]}
        }]
    }
    return $records
}

proc boundaries {q2 q5 q10 q20 q80 rest} {
    set records {}
    foreach history {q2 q5 q10 q20 q80 rest} value [list $q2 $q5 $q10 $q20 $q80 $rest] {
        dict set records $history [list [list boundary [expr {$value * 1e-12}]]]
    }
    return $records
}

proc verdict {records} {
    set judged [alcorn::history::judge $records]
    list [dict get $judged verdict] [format %.3f [expr {1e12 * [dict get $judged excursion]}]]
}

# DELAYS BETWEEN THE STATED HISTORIES
test between-1 {clocked above rest: 0.049 ps outside the band passes, 0.051 ps fails, on either side} -body {
    lmap inner {900.049 900.051 889.951 889.949} {
        verdict [delays {905 905} {900 900} {895 895} [list 895 $inner] {895 895} {890 890}]
    }
} -result {{pass 0.049} {FAIL 0.051} {pass 0.049} {FAIL 0.051}}

test between-2 {rest above clocked: the same limits} -body {
    lmap inner {900.049 900.051 889.951 889.949} {
        verdict [delays {885 885} {890 890} {895 895} [list 895 $inner] {895 895} {900 900}]
    }
} -result {{pass 0.049} {FAIL 0.051} {pass 0.049} {FAIL 0.051}}

test between-3 {the largest excursion is found whichever inner history has it} -body {
    list [verdict [delays {900} {900} {900.02} {900.04} {900} {890}]] \
        [verdict [delays {900} {900} {900.04} {900.02} {900} {890}]]
} -result {{pass 0.040} {pass 0.040}}

test undecided-1 {an edge in one history only at a step is undecided, never a pass} -body {
    set judged [alcorn::history::judge [delays {- 900 899} {- 900 899} {- 900 899} {- 900 899} {800 900 899} {- 890 889}]]
    dict get $judged verdict
} -result undecided

test undecided-2 {an edge missing in the 2 ns history alone decides nothing} -body {
    lindex [verdict [delays {- 900 899} {- 900 899} {- 895 894} {- 895 894} {- 895 894} {- 890 889}]] 0
} -result pass

test undecided-3 {a failing step outweighs an undecided one} -body {
    lindex [verdict [delays {900 900} {900 900} {800 901} {900 900} {900 900} {- 890}]] 0
} -result FAIL

# RAIL CLASSES
test rail-1 {three equal zero swings are undecided, never a pass} -body {
    set records {}
    foreach history {q2 q5 q10 q20 q80 rest} {
        dict set records $history [list {swing 0.0}]
    }
    dict get [alcorn::history::judge $records] verdict
} -result undecided

test rail-2 {zero swings after 10, 20 and 80 ns between two boundaries are undecided} -body {
    set records [boundaries -400 -400 -400 -400 -400 -410]
    foreach history {q10 q20 q80} {
        dict set records $history [list {swing 0.0}]
    }
    dict get [alcorn::history::judge $records] verdict
} -result undecided

test rail-3 {boundaries 0.49 ps outside pass and 0.51 ps fail, in both orders} -body {
    lmap {q5 rest inner} {-400 -410 -399.51  -400 -410 -399.49  -400 -410 -410.49  -400 -410 -410.51
                          -410 -400 -399.51  -410 -400 -399.49  -410 -400 -410.49  -410 -400 -410.51} {
        verdict [boundaries -395 $q5 -405 $inner -405 $rest]
    }
} -result {{pass 0.490} {FAIL 0.510} {pass 0.490} {FAIL 0.510} {pass 0.490} {FAIL 0.510} {pass 0.490} {FAIL 0.510}}

# THE SHORT HISTORY
test move-1 {the 2 ns move is the largest over the steps, signed, in either order} -body {
    lmap records [list [delays {903 899.5} {900 900} {900 900} {900 900} {900 900} {900 900}] \
                       [delays {899.5 903} {900 900} {900 900} {900 900} {900 900} {900 900}] \
                       [delays {897 900.5} {900 900} {900 900} {900 900} {900 900} {900 900}]] {
        format %+.2f [expr {1e12 * [dict get [alcorn::history::judge $records] move]}]
    }
} -result {+3.00 +3.00 -3.00}

test move-2 {a move beyond any bound gates nothing} -body {
    lindex [verdict [boundaries -350 -400 -405 -405 -405 -410]] 0
} -result pass

test judge-garbled {a figure that is no delay, boundary or swing fails} -body {
    set records [delays {900} {900} {900} {900} {900} {890}]
    dict set records q20 {{delay 9e-10x}}
    flowerror {alcorn::history::judge $records}
} -result {history: figure 'delay 9e-10x' of q20 is not a delay, boundary or swing}

test judge-missing {a history without figures fails} -body {
    flowerror {alcorn::history::judge [dict remove [delays {900} {900} {900} {900} {900} {890}] q80]}
} -result {history: no figures of the history q80}

# PROBE RESULTS
proc probe {dir text} {
    file mkdir $dir
    set channel [open [file join $dir result.tcl] w]
    puts -nonewline $channel $text
    close $channel
    return $dir
}

test result-1 {a probe result gives delays and swings per step} -setup {
    set dir [makeDirectory history-probe]
} -body {
    probe $dir {relaxed {figures {} delay 8.0e-10} boundary -2.4e-10 probes {
        {-5e-12 {settled 1 final 0.0 vmin 0.0 vmax 0.02} fail}
        {0 {settled 1 final 1.5 vmin 0.0 vmax 1.5 delay 8.5e-10} pass}
        {5e-12 {settled 1 final 1.5 vmin 0.0 vmax 1.5 delay 8.4e-10} pass}}}
    set result [alcorn::history::result $dir {-5e-12 0 5e-12}]
    list [dict get $result boundary] [dict get $result relaxed] [dict get $result figures]
} -cleanup {
    removeDirectory history-probe
} -result {-2.4e-10 8.0e-10 {{swing 0.02} {delay 8.5e-10} {delay 8.4e-10}}}

test result-2 {a missing probe result fails naming its file} -setup {
    set dir [makeDirectory history-none]
} -body {
    string map [list $dir DIR] [flowerror {alcorn::history::result $dir {}}]
} -cleanup {
    removeDirectory history-none
} -result {DIR/result.tcl: no probe result}

test result-3 {garbled probe results fail naming their file} -setup {
    set dir [makeDirectory history-garbled]
} -body {
    lmap text [list "boundary" "boundary -2.4e-1x probes {}" \
                    "boundary -2.4e-10 probes {{0 {settled 1 delay 8e-10} pass}}" \
                    "boundary -2.4e-10 probes {{-5e-12 {settled 1 final 0.0} fail}}" \
                    "boundary -2.4e-10 probes {{-4e-12 {settled 1 delay 8e-10} pass}}"] {
        probe $dir $text
        string map [list $dir DIR] [flowerror {alcorn::history::result $dir {-5e-12}}]
    }
} -cleanup {
    removeDirectory history-garbled
} -result {{DIR/result.tcl: not a probe result with a boundary and probes} {DIR/result.tcl: boundary '-2.4e-1x' is not a number} {DIR/result.tcl: probe '0 {settled 1 delay 8e-10} pass' is not the step -5e-12 with its figures} {DIR/result.tcl: a trial without an output edge lacks vmin} {DIR/result.tcl: probe '-4e-12 {settled 1 delay 8e-10} pass' is not the step -5e-12 with its figures}}

# THE STEP
test history-usage {the step prints its usage on wrong arguments} -body {
    exec tclsh [file join [alcorn::path] bin alcorn] history sg13g2_dfrbp_1 2>@1
} -returnCodes error -match glob -result {*usage: alcorn history CELL CORNER*}

test history-option {an unknown option prints the usage} -body {
    exec tclsh [file join [alcorn::path] bin alcorn] history sg13g2_dfrbp_1 typ_1p50V_125C --sweep 1 2>@1
} -returnCodes error -match glob -result {*unknown option --sweep*usage: alcorn history*}

test history-table {a table the cell does not have fails before any run} -body {
    set rows [dict create hold_rise {} CLK_high {} RESET_B_low/CLK0_D0 {} RESET_B_low/CLK1_D1 {}]
    list [flowerror {alcorn::history::pick $rows nosuch sg13g2_dfrbp_1}] \
        [dict keys [alcorn::history::pick $rows {RESET_B_low hold_rise} sg13g2_dfrbp_1]]
} -result {{history: sg13g2_dfrbp_1 has no constraint or pulse-width table nosuch} {RESET_B_low/CLK0_D0 RESET_B_low/CLK1_D1 hold_rise}}

test history-corner {a corner of no kit fails} -body {
    string match "*nokit*" [flowerror {alcorn::history::run sg13g2_dfrbp_1 nokit_1p50V_25C {} 1}]
} -result 1

# SUMMARY OVER CELLS AND CORNERS
proc kept {root corner cellname tables} {
    alcorn::writefile [file join $root build history $corner $cellname.tcl] \
        [dict create command "bin/alcorn history $cellname $corner" minutes 4.5 tables $tables]
}

proc summary {root args} {
    set saved $alcorn::root
    set alcorn::root $root
    try {
        set text [alcorn::readfile [lindex [list [alcorn::cmd::histories {*}$args] [alcorn::path build history summary.md]] 1]]
    } finally {
        set alcorn::root $saved
    }
    return [lmap line [split $text \n] {expr {[string match "| *" $line] || [string match "- *" $line] ? $line : [continue]}}]
}

test summary-1 {passes, a miss with its reason, a cell not measured, and the largest move in both orders} -setup {
    set root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-histories-[pid]]
    kept $root slow_1p08V_125C sg13g2_dfrbp_1 {
        hold_rise {verdict pass excursion 0.0 move 3.02e-13 reason {}}
        CLK_low {verdict FAIL excursion 1.639e-12 move -9.87e-13 reason {delay 1.639 ps outside the band, over 0.05 ps}}
    }
    kept $root slow_1p08V_125C sg13g2_dlhq_1 {
        setup_rise {verdict pass excursion 0.0 move -4.1e-13 reason {}}
        hold_fall {verdict pass excursion 0.0 move 4.0e-13 reason {}}
    }
} -body {
    set saved $alcorn::root
    set alcorn::root $root
    try {
        set message [flowerror {alcorn::cmd::histories --corners slow_1p08V_125C --cells {sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_lgcp_1}}]
        set text [alcorn::readfile [alcorn::path build history summary.md]]
    } finally {
        set alcorn::root $saved
    }
    list $message {*}[lmap line [split $text \n] {expr {[string match "| *" $line] || [string match "- *" $line] ? $line : [continue]}}]
} -cleanup {
    file delete -force $root
} -result {{histories: 1 tables outside the band or undecided, 1 cells not measured} {| corner | cell | tables | passed | largest move from 5 ns to 2 ns | core-minutes |} {| slow_1p08V_125C | sg13g2_dfrbp_1 | 2 | 1 | -0.987 ps (CLK_low) | 4.5 |} {| slow_1p08V_125C | sg13g2_dlhq_1 | 2 | 2 | -0.410 ps (setup_rise) | 4.5 |} {| slow_1p08V_125C | sg13g2_lgcp_1 | not measured | | | |} {- sg13g2_dfrbp_1 at slow_1p08V_125C, CLK_low: delay 1.639 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dfrbp_1 slow_1p08V_125C`)}}

test summary-2 {a garbled or incomplete verdict file fails naming it, and no corner or cell is a usage error} -setup {
    set root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-histories-[pid]]
    alcorn::writefile [file join $root build history typ_1p50V_125C sg13g2_dfrbp_1.tcl] "command x minutes 1"
    kept $root typ_1p50V_125C sg13g2_dlhq_1 {setup_rise {verdict pass move 0.0}}
} -body {
    list [flowerror {summary $root --corners typ_1p50V_125C --cells sg13g2_dfrbp_1}] \
        [flowerror {summary $root --corners typ_1p50V_125C --cells sg13g2_dlhq_1}] \
        [catch {alcorn::cmd::histories --cells sg13g2_dlhq_1} message] $message
} -cleanup {
    file delete -force $root
} -result [list "[file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-histories-[pid] build history typ_1p50V_125C sg13g2_dfrbp_1.tcl]: no tables" \
    "[file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-histories-[pid] build history typ_1p50V_125C sg13g2_dlhq_1.tcl]: table setup_rise has no excursion" \
    1 {--corners and --cells must name at least one each}]

foreach name {delays boundaries verdict probe kept summary} {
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
