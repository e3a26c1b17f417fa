source [file join [file dirname [info script]] helpers.tcl]
set globals [info globals]

set cell [alcorn::cell::load sg13g2_dfrbp_1]
source [file join $casedir liberty tables.tcl]

# A library of the hand-written sg13g2_dfrbp_1 tables, and the same
# cell's output tables with every delay, slew and energy moved by DELTA
proc library {} {
    alcorn::liberty::library typ_1p50V_25C [list [results]]
}

proc moved {delta} {
    set result [results]
    foreach group {clock clear} {
        dict for {name rows} [dict get $result $group] {
            dict set result $group $name [lmap row $rows {lmap value $row {expr {$value + $delta}}}]
        }
    }
    return [dict create cell sg13g2_dfrbp_1 corner typ_1p50V_25C grids [dict create delay [dict get $result grids delay]] \
        clock [dict get $result clock] clear [dict get $result clear] sides [dict get $result sides]]
}

# Lines of pin PIN of the library TEXT
proc pinlines {text pin} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "    pin ($pin) \{"]
    set end [lsearch -exact -start $start $lines "    \}"]
    lrange $lines $start $end
}

# SPLICE
test splice-1 {the output pins take the new tables; the input pins, the header and the rest stay} -body {
    set text [library]
    set spliced [alcorn::outputs::splice $text [moved 0.1] small.lib]
    set changed [lmap line [split $text \n] new [split $spliced \n] {expr {$line eq $new ? [continue] : $new}}]
    list [llength [split $text \n]] [llength [split $spliced \n]] \
        [expr {[pinlines $text D] eq [pinlines $spliced D]}] [expr {[pinlines $text Q] eq [pinlines $spliced Q]}] \
        [llength [lsearch -all -inline -not -regexp $changed {^ +(values \(|")}]] \
        [lindex [alcorn::outputs::centre $spliced sg13g2_dfrbp_1 small.lib] 1]
} -result [list [llength [split [library] \n]] [llength [split [library] \n]] 1 0 0 0.713]

test splice-2 {tables moved by nothing give the library back byte for byte} -body {
    expr {[alcorn::outputs::splice [library] [moved 0] small.lib] eq [library]}
} -result 1

test splice-3 {a delay grid that no template of the library holds fails} -body {
    set result [moved 0]
    dict set result grids delay {{0.0186 0.6} {0.001 0.3}}
    flowerror {alcorn::outputs::splice [library] $result small.lib}
} -match glob -result {small.lib: no template holds the delay grid of sg13g2_dfrbp_1 at typ_1p50V_25C *0.6*}

test splice-4 {a library without the cell fails naming the file} -body {
    set result [moved 0]
    dict set result cell sg13g2_dfrbp_2
    flowerror {alcorn::outputs::splice [library] $result small.lib}
} -result {small.lib: no cell sg13g2_dfrbp_2}

test splice-5 {a cell whose output pins are not where the writer puts them fails with the line} -body {
    set text [string map [list "    pin (Q_N) \{" "    pin (QN) \{"] [library]]
    set line [expr {[lsearch -exact [split $text \n] "    pin (QN) \{"] + 1}]
    expr {[flowerror {alcorn::outputs::splice $text [moved 0] small.lib}] eq "small.lib:$line: expected 'pin (Q_N) \{' of cell sg13g2_dfrbp_1"}
} -result 1

test splice-6 {a cell with no first output fails} -body {
    flowerror {alcorn::outputs::splice [string map [list "    pin (Q) \{" "    pin (X) \{"] [library]] [moved 0] small.lib}
} -match glob -result {small.lib:*: cell sg13g2_dfrbp_1 has no pin Q}

# CENTRE ENTRY
# The hand-written clock tables start at 0.61 (Q rise) and 0.62 (Q fall)
# and grow by 0.001 along a row and 0.002 down a column; on a 2 by 2 grid
# the entry at index 1 of each vector is the last.
test centre-1 {CLK to Q at index n/2 of both vectors, rising and falling} -body {
    alcorn::outputs::centre [library] sg13g2_dfrbp_1 small.lib
} -result {rise 0.613 fall 0.623}

test centre-2 {a cell without a CLK to Q fall table fails} -body {
    flowerror {alcorn::outputs::centre [string map {"cell_fall (" "cell_fell ("} [library]] sg13g2_dfrbp_1 small.lib}
} -result {small.lib: no cell_fall of CLK to Q in cell sg13g2_dfrbp_1}

test centre-3 {a garbled centre entry fails} -body {
    set text [library]
    set start [string first "timing_type : rising_edge;" $text]
    set at [string first "0.613" $text $start]
    flowerror {alcorn::outputs::centre [string replace $text $at [expr {$at + 4}] "0.6.3"] sg13g2_dfrbp_1 small.lib}
} -result {small.lib: cell_rise of CLK to Q in cell sg13g2_dfrbp_1 has no number at its centre entry}

# LEFT OUT AND STAMPED
test without-1 {a cell left out takes its whole group with it} -body {
    set text [alcorn::outputs::without [library] sg13g2_dfrbp_1 small.lib]
    list [string first "cell (sg13g2_dfrbp_1)" $text] [string first "pin (" $text] [string index [string trim $text] end] \
        [flowerror {alcorn::outputs::without $text sg13g2_dfrbp_1 small.lib}]
} -result {-1 -1 \} {small.lib: no cell sg13g2_dfrbp_1}}

test stamp-1 {the first line names both commands, once however often it is stamped} -body {
    set once [alcorn::outputs::stamp [library] {bin/alcorn outputs typ_1p50V_25C} small.lib]
    set twice [alcorn::outputs::stamp $once {bin/alcorn outputs typ_1p50V_25C --jobs 2} small.lib]
    list [lindex [split $once \n] 0] [lindex [split $twice \n] 0] [expr {[lrange [split $twice \n] 1 end] eq [lrange [split [library] \n] 1 end]}]
} -result {{/* Generated by 'bin/alcorn liberty', its output pins written again by 'bin/alcorn outputs typ_1p50V_25C' from our own ngspice runs on the extracted netlists; do not edit. */} {/* Generated by 'bin/alcorn liberty', its output pins written again by 'bin/alcorn outputs typ_1p50V_25C --jobs 2' from our own ngspice runs on the extracted netlists; do not edit. */} 1}

test stamp-2 {a file that bin/alcorn did not write fails} -body {
    flowerror {alcorn::outputs::stamp "library (x) \{\n\}\n" {bin/alcorn outputs typ_1p50V_25C} other.lib}
} -result {other.lib:1: not a library that bin/alcorn wrote}

test outputs-usage {a count of jobs that is no count is refused} -body {
    list [catch {alcorn::cmd::outputs typ_1p50V_25C --jobs two} message options] $message [dict get $options -errorcode]
} -result {1 {--jobs must be a count, not 'two'} {ALCORN USAGE}}

test outputs-again {a library whose output pins were written again already is refused, naming it} -setup {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-outputs-[pid].lib]
    alcorn::writefile $path [alcorn::outputs::stamp [library] {bin/alcorn outputs typ_1p50V_25C} small.lib]
} -body {
    flowerror {alcorn::cmd::outputs typ_1p50V_25C --library $path}
} -cleanup {
    file delete $path
} -result "[file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-outputs-[pid].lib]:1: its output pins were written again by bin/alcorn outputs already; give the library they replace with --library"

test outputs-nocell {a latch has no output pins to write again} -body {
    flowerror {alcorn::outputs::tables sg13g2_dlhq_1 typ_1p50V_25C 1}
} -result {sg13g2_dlhq_1 is no flip-flop; only the flip-flops' output pins are written again}

# SUMMARY
set unseenrows {
    {| CLK-Q-fall delay | 12 | 1.5 ns, 0.004 pF | 0.4934 | 0.4959 | -0.52 % | pass |}
    {| CLK-Q-fall slew | 12 | 2.2 ns, 0.009 pF | 0.0414 | 0.0413 | +0.23 % | pass |}
    {| CLK-Q_N-rise delay | 12 | 0.7 ns, 0.004 pF | 0.3595 | 0.3620 | +0.67 % | pass |}
    {| RESET_B-Q-fall slew | 12 | 0.5 ns, 0.01 pF | 0.0437 | 0.0436 | -1.24 % | pass |}
}

test largest-1 {the largest error of each kind by its size, whatever its sign, in both orders} -body {
    list [alcorn::outputs::largest $unseenrows delay v] [alcorn::outputs::largest [lreverse $unseenrows] delay v] \
        [alcorn::outputs::largest $unseenrows slew v] [alcorn::outputs::largest [lreverse $unseenrows] slew v]
} -result {{+0.67 CLK-Q_N-rise} {+0.67 CLK-Q_N-rise} {-1.24 RESET_B-Q-fall} {-1.24 RESET_B-Q-fall}}

test largest-2 {a garbled row, and rows lacking the kind, fail} -body {
    list [flowerror {alcorn::outputs::largest [lreplace $unseenrows 1 1 {| CLK-Q-fall slew | 12 | 2.2 ns | 0.0414 | 0.0413 | 0.2.3 % | pass |}] delay v.verdict}] \
        [flowerror {alcorn::outputs::largest [lrange $unseenrows 0 0] slew v.verdict}]
} -result {{v.verdict: unseen-point row '| CLK-Q-fall slew | 12 | 2.2 ns | 0.0414 | 0.0413 | 0.2.3 % | pass |' is garbled} {v.verdict: no unseen-point row of slew}}

# Verdicts in a scratch tree
proc verdicts {name verdicts} {
    set saved $alcorn::root
    set alcorn::root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-outputs-[pid]-$name]
    dict for {cellname verdict} $verdicts {
        alcorn::writefile [alcorn::path build outputs typ_1p50V_25C $cellname.verdict] $verdict
    }
    try {
        set message [flowerror {alcorn::cmd::outputsummary --corners typ_1p50V_25C}]
        if {$message ne "no error"} {
            return $message
        }
        return [alcorn::readfile [alcorn::path build outputs summary.md]]
    } finally {
        file delete -force $alcorn::root
        set alcorn::root $saved
    }
}

set goodverdict [dict create cell sg13g2_dfrbp_1 corner typ_1p50V_25C status pass before {rise 0.4 fall 0.5} \
    after {rise 0.41 fall 0.49} unseen $unseenrows minutes {6.25 0.65}]

test summary-1 {a row per cell with the moves of CLK to Q, the worst errors and the core-minutes} -body {
    lindex [split [verdicts good [dict create sg13g2_dfrbp_1 $goodverdict]] \n] end-1
} -result {| typ_1p50V_25C | sg13g2_dfrbp_1 | pass | 400.0 to 410.0 ps (+2.50 %) | 500.0 to 490.0 ps (-2.00 %) | +0.67 % (CLK-Q_N-rise) | -1.24 % (RESET_B-Q-fall) | 6.2 + 0.7 |}

test summary-2 {a verdict without its moves, with a garbled delay, or no verdict at all fails} -body {
    list [verdicts nomove [dict create sg13g2_dfrbp_1 [dict remove $goodverdict before]]] \
        [verdicts garbled [dict create sg13g2_dfrbp_1 [dict replace $goodverdict after {rise 0.41 fall x}]]] \
        [verdicts none {}]
} -match glob -result {{*sg13g2_dfrbp_1.verdict: no before} {*sg13g2_dfrbp_1.verdict: CLK to Q fall '0.5' to 'x' is no pair of delays} {*outputs/typ_1p50V_25C: no verdict of bin/alcorn outputs typ_1p50V_25C}}

test summary-usage {no corner is a usage error} -body {
    list [catch {alcorn::cmd::outputsummary} message options] $message [dict get $options -errorcode]
} -result {1 {--corners names no corner} {ALCORN USAGE}}

# CLEANUP
foreach name {library moved pinlines square results verdicts} {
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
