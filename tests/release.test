source [file join [file dirname [info script]] helpers.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-release-[pid]]
file delete -force $scratch
set cell [alcorn::cell::load sg13g2_dfrbp_1]
source [file join $casedir liberty tables.tcl]

# Tables of a cell in scratch, and a verdict that points at them
proc verdict {cellname status {missed {}}} {
    set path [file join $::scratch $cellname tables.tcl]
    alcorn::writefile $path [dict replace [results] cell $cellname]
    dict create status $status missed $missed tables $path
}

set failrow {| setup_rise | 12 | 11 of 12 | 0.3 0.2 | 0.1234 | 0.1301 | +6.7 ps | FAIL |}

proc cells {library} {
    lmap {whole name} [regexp -all -inline {\n  cell \((\S+)\)} $library] {set name}
}

# Trials per entry: a tables.tcl of sg13g2_dlhq_1 on a grid of two by one per constraint
# table and two pulse slews, with a result in each entry's folder: the
# clocked trials are 10 a folder and the rest trials 1, except TRIALS
# puts other counts in the first folders listed.
proc trialcell {name trials} {
    set dir [file join $::scratch $name sg13g2_dlhq_1]
    file delete -force $dir
    set grids {}
    foreach table {setup_rise setup_fall hold_rise hold_fall} {
        dict set grids $table {{0.1 0.2} {0.3}}
    }
    dict set grids pulse {{0.1 0.2}}
    set path [file join $dir tables.tcl]
    alcorn::writefile $path [dict create cell sg13g2_dlhq_1 corner typ_1p50V_25C grids $grids]
    set folders {}
    foreach table {setup_rise setup_fall hold_rise hold_fall} {
        lappend folders [file join $dir $table e0_0] [file join $dir $table e1_0]
    }
    lappend folders [file join $dir pulse GATE_high s0p1] [file join $dir pulse GATE_high s0p2]
    foreach folder $folders {
        set text {value 1e-10 trials 10 widenings 0 rest {value 1e-10 moved 0 trials 1 steps 0}}
        if {[llength $trials] > 0} {
            set trials [lassign $trials text]
        }
        if {$text ne "none"} {
            alcorn::writefile [file join $folder result.tcl] $text
        }
    }
    return $path
}

# FINDING 9
test assemble-1 {a cell that missed is left out and its pending row names its error} -body {
    lassign [alcorn::release::assemble typ_1p50V_25C [dict create \
        sg13g2_dfrbp_1 [verdict sg13g2_dfrbp_1 pass] \
        sg13g2_dfrbp_2 [verdict sg13g2_dfrbp_2 miss [list $failrow]]] "bin/alcorn release typ_1p50V_25C"] library rows
    list [cells $library] $rows
} -result {sg13g2_dfrbp_1 {{alcorn:liberty:sg13g2_dfrbp_2/typ_1p50V_25C/present  left out of typ_1p50V_25C by our own checks: setup_rise +6.7 ps}}}

test assemble-2 {the same with the cells the other way round} -body {
    lassign [alcorn::release::assemble typ_1p50V_25C [dict create \
        sg13g2_dfrbp_1 [verdict sg13g2_dfrbp_1 miss [list $failrow]] \
        sg13g2_dfrbp_2 [verdict sg13g2_dfrbp_2 pass]] "bin/alcorn release typ_1p50V_25C"] library rows
    list [cells $library] [lindex $rows 0 0]
} -result {sg13g2_dfrbp_2 alcorn:liberty:sg13g2_dfrbp_1/typ_1p50V_25C/present}

test assemble-3 {both cells pass} -body {
    lassign [alcorn::release::assemble typ_1p50V_25C [dict create \
        sg13g2_dfrbp_1 [verdict sg13g2_dfrbp_1 pass] sg13g2_dfrbp_2 [verdict sg13g2_dfrbp_2 pass]] x] library rows
    list [cells $library] $rows
} -result {{sg13g2_dfrbp_1 sg13g2_dfrbp_2} {}}

test assemble-4 {no cell passed: no library, and the corner stands pending} -body {
    lassign [alcorn::release::assemble typ_1p50V_25C [dict create \
        sg13g2_dfrbp_1 [verdict sg13g2_dfrbp_1 miss [list $failrow]]] x] library rows
    list $library [lmap row $rows {lindex $row 0}]
} -result {{} {alcorn:liberty:sg13g2_dfrbp_1/typ_1p50V_25C/present alcorn:liberty:typ_1p50V_25C/present}}

test assemble-5 {a miss without a missed check fails} -body {
    flowerror {alcorn::release::assemble typ_1p50V_25C [dict create sg13g2_dfrbp_1 [verdict sg13g2_dfrbp_1 miss]] x}
} -result {sg13g2_dfrbp_1 at typ_1p50V_25C: verdict 'miss' is neither a pass nor a miss that names its checks}

test assemble-6 {an unknown status fails} -body {
    flowerror {alcorn::release::assemble typ_1p50V_25C [dict create sg13g2_dfrbp_1 [verdict sg13g2_dfrbp_1 maybe [list $failrow]]] x}
} -result {sg13g2_dfrbp_1 at typ_1p50V_25C: verdict 'maybe' is neither a pass nor a miss that names its checks}

test assemble-7 {a passing cell without its tables fails by path} -body {
    set verdict [verdict sg13g2_dfrbp_1 pass]
    file delete [dict get $verdict tables]
    flowerror {alcorn::release::assemble typ_1p50V_25C [dict create sg13g2_dfrbp_1 $verdict] x}
} -result "[file join $scratch sg13g2_dfrbp_1 tables.tcl]: cannot be read"

# ARCS LEFT OUT
# A verdict whose own check rows are given, with the rows that failed
proc checked {cellname constraints unseen} {
    set verdict [verdict $cellname miss [lsearch -all -inline [concat $constraints $unseen] {*| FAIL |}]]
    dict set verdict constraints $constraints
    dict set verdict unseen $unseen
    return $verdict
}
set passrow {| setup_rise | 12 | 12 | 0.3 0.2 | 0.1234 | 0.1230 | +0.4 ps | pass |}
set recoveryrow {| recovery_rise | 12 | 9 | 0.87 0.06 | 0.2021 | 0.1938 | +8.3 ps | FAIL |}
set viewsrow {| setup_rise and setup_fall | 12 | 11 | 0.05 1.8 | 0.0518 | 0.0458 | +6.0 ps | FAIL |}
set unseenpass {| CLK-Q-rise delay | 12 | 0.3 ns, 0.1 pF | 0.3 | 0.3 | +0.10 % | pass |}
set unseenfail {| CLK-Q-rise delay | 12 | 0.3 ns, 0.1 pF | 0.33 | 0.3 | +10.00 % | FAIL |}

test arc-1 {a cell whose recovery table misses would have no recovery check, so it is left out whole} -body {
    lassign [alcorn::release::assemble typ_1p50V_25C [dict create \
        sg13g2_dfrbp_1 [checked sg13g2_dfrbp_1 [list $passrow $recoveryrow] [list $unseenpass]]] x] library rows
    list $library $rows
} -result {{} {{alcorn:liberty:sg13g2_dfrbp_1/typ_1p50V_25C/present  left out of typ_1p50V_25C by our own checks: recovery_rise +8.3 ps, and without those tables STA would not time recovery_rising of RESET_B} {alcorn:liberty:typ_1p50V_25C/present  no cell of typ_1p50V_25C passed our own checks}}}

test arc-4 {a cell that misses one edge of its setup is written with the other, and the table stands pending} -body {
    lassign [alcorn::release::assemble typ_1p50V_25C [dict create \
        sg13g2_dfrbp_1 [checked sg13g2_dfrbp_1 [list $failrow $recoveryrow] [list $unseenpass]] \
        sg13g2_dfrbp_2 [checked sg13g2_dfrbp_2 [list $failrow] [list $unseenpass]]] x] library rows
    list [cells $library] [regexp -all {timing_type : setup_rising;} $library] \
        [regexp -inline {/\* setup_rise left out[^*]*\*/} $library] $rows
} -result {sg13g2_dfrbp_2 1 {{/* setup_rise left out: it misses its bound between grid points */}} {{alcorn:liberty:sg13g2_dfrbp_1/typ_1p50V_25C/present  left out of typ_1p50V_25C by our own checks: setup_rise +6.7 ps; recovery_rise +8.3 ps, and without those tables STA would not time recovery_rising of RESET_B} {flow:cells:sg13g2_dfrbp_2/typ_1p50V_25C/setup_rise  left out of typ_1p50V_25C by our own checks: setup_rise +6.7 ps}}}

test arc-5 {the same two cells the other way round} -body {
    lassign [alcorn::release::assemble typ_1p50V_25C [dict create \
        sg13g2_dfrbp_2 [checked sg13g2_dfrbp_2 [list $failrow] [list $unseenpass]] \
        sg13g2_dfrbp_1 [checked sg13g2_dfrbp_1 [list $failrow $recoveryrow] [list $unseenpass]]] x] library rows
    list [cells $library] [lmap row $rows {lindex $row 0}]
} -result {sg13g2_dfrbp_2 {flow:cells:sg13g2_dfrbp_2/typ_1p50V_25C/setup_rise alcorn:liberty:sg13g2_dfrbp_1/typ_1p50V_25C/present}}

test arc-histories {a missed table's row gives its error in each history, the larger first} -body {
    set historyrow {| hold_rise | 12 | 10 | none | 2.3, 2.2 ns | -0.4070 | -0.3990 | -0.4069, -0.3990 | -8.0 ps | FAIL |}
    lassign [alcorn::release::assemble slow_1p08V_125C [dict create \
        sg13g2_dfrbp_2 [checked sg13g2_dfrbp_2 [list $historyrow] [list $unseenpass]]] x] library rows
    set rows
} -result {{flow:cells:sg13g2_dfrbp_2/slow_1p08V_125C/hold_rise  left out of slow_1p08V_125C by our own checks: hold_rise -8.0 ps (clocked -0.1 ps, rest -8.0 ps)}}

test byhistory-1 {the error of each history, in both orders of the larger, and rows without or with garbled histories} -body {
    set rows {
        {| hold_rise | 12 | 10 | none | 2.3, 2.2 ns | -0.4070 | -0.3990 | -0.4069, -0.3990 | -8.0 ps | FAIL |}
        {| hold_rise | 12 | 10 | none | 2.3, 2.2 ns | -0.4070 | -0.3990 | -0.3990, -0.4069 | -8.0 ps | FAIL |}
        {| hold_rise | 12 | 10 | none | 2.3, 2.2 ns | -0.4070 | -0.3990 | -, - | -8.0 ps | FAIL |}
        {| setup_rise | 12 | 11 of 12 | 0.3 0.2 | 0.1234 | 0.1301 | +6.7 ps | FAIL |}
        {| hold_rise | 12 | 10 | none | 2.3, 2.2 ns | -0.4070 | -0.3990 | -0.4069 -0.3990 | -8.0 ps | FAIL |}
        {| hold_rise | 12 | 10 | none | 2.3, 2.2 ns | -0.4070 | -0.3990 | -0.4069, x | -8.0 ps | FAIL |}
    }
    lmap row $rows {
        flowerror {alcorn::release::byhistory [lmap part [split [string trim $row |] |] {string trim $part}]}
    }
} -result {{no error} {no error} {no error} {no error} {release: '-0.4069 -0.3990' of the hold_rise row is not a clocked and a rest boundary} {release: the hold_rise row gives no number for the model or the rest boundary}}

test byhistory-2 {the texts of the first two rows} -body {
    lmap clocked {-0.4069 -0.3990} rest {-0.3990 -0.4069} {
        alcorn::release::byhistory [list hold_rise 12 10 none {2.3, 2.2 ns} -0.4070 -0.3990 "$clocked, $rest" {-8.0 ps} FAIL]
    }
} -result {{ (clocked -0.1 ps, rest -8.0 ps)} { (clocked -8.0 ps, rest -0.1 ps)}}

test restlarger-1 {the tables where rest was the larger, none, single-history tables, and a garbled record} -body {
    set path [file join $::scratch restlarger tables.tcl]
    set result {}
    foreach histories {
        {setup_rise {16 64 0.002} hold_rise {0 90 0.0} removal_rise {49 49 0.0085}}
        {hold_rise {0 90 0.0}}
        {}
        {hold_rise {0 90}}
    } {
        alcorn::writefile $path [expr {$histories eq {} ? {cell x} : [dict create cell x histories $histories]}]
        catch {alcorn::release::restlarger $path} message
        lappend result $message
    }
    set result
} -result [list {setup_rise 16 of 64, up to 2.0 ps; removal_rise 49 of 49, up to 8.5 ps} none {single-history tables} \
    "[file join $scratch restlarger tables.tcl]: histories of hold_rise are not {count entries largest}"]

test summary-1 {the release summary gives each cell's checks, core-minutes and the tables where rest was the larger} -body {
    set root [file join $::scratch summaryroot]
    set tables [trialcell summaryroot {{value 1e-10 trials 14 widenings 3 rest {value 1e-10 moved 1 trials 6 steps 2}}}]
    alcorn::writefile $tables [dict replace [alcorn::readfile $tables] histories {hold_rise {156 156 0.0055} setup_rise {0 64 0.0}}]
    alcorn::writefile [file join $root build release slow_1p08V_125C sg13g2_dlhq_1.verdict] [dict create status pass \
        constraints [list $passrow] unseen [list $unseenpass] minutes {char 19.0 checks 2.9} tables $tables]
    # the trials are counted on the cell's description, which the
    # scratch root takes from the project; its kept vectors are its own
    file delete -force [file join $root cells]
    file link -symbolic [file join $root cells] [file join $alcorn::root cells]
    alcorn::writefile [file join $root config grids.tcl] [join {
        "set sg13g2_dlhq_1/slow_1p08V_125C {"
        "    pulse {{0.0186 0.1 0.2 2.5074}}"
        "    run {{pulse: grown 2 times against 3.5 ps, worst probe 2.9 ps at GATE_high at 0.1 ns (bin/alcorn refine sg13g2_dlhq_1 slow_1p08V_125C, 2026-12-21)}}"
        "}"
    } \n]
    set saved $alcorn::root
    set alcorn::root $root
    try {
        alcorn::cmd::summary --corners slow_1p08V_125C --cells {sg13g2_dlhq_1 sg13g2_lgcp_1}
        set text [alcorn::readfile [alcorn::path build release summary.md]]
    } finally {
        set alcorn::root $saved
    }
    concat [lsearch -all -inline [split $text \n] {| slow_1p08V_125C *}] [lsearch -all -inline [split $text \n] {These *}]
} -result {{| slow_1p08V_125C | sg13g2_dlhq_1 | pass | +0.4 ps | none | +0.10 % | none | pulse grown 2 times, 4 | 19.0 + 2.9 | 10.4 + 1.5, most 20, 1 widened (up to 3 times) |} {| slow_1p08V_125C | sg13g2_lgcp_1 | not built | | | | | | | |} {| slow_1p08V_125C | 21.9 | 10.4 + 1.5 | +0.4 ps (sg13g2_dlhq_1) | none | +0.10 % (sg13g2_dlhq_1) | none |} {| slow_1p08V_125C | sg13g2_dlhq_1 | hold_rise 156 of 156, up to 5.5 ps |} {These 1 corners took 21.9 core-minutes (0.4 core-hours) in the run folders.}}

test bykind-1 {the largest of each kind of check row in either order, none where there is no row of the kind, and an unknown kind} -body {
    set rows [list {| setup_rise | 12 | 12 | none | 0.1 ns | 0.1 | 0.1 | 0.1 | +1.0 ps | pass |} \
        {| min_pulse_width CLK_low | 8 | 8 | none | 0.1 ns | 0.1 | 0.1 | 0.1 | -2.5 ps | pass |} \
        {| hold_rise | 12 | 12 | none | 0.1 ns | 0.1 | 0.1 | 0.1 | -1.5 ps | pass |} \
        {| min_pulse_width RESET_B_low | 8 | 8 | none | 0.1 ns | 0.1 | 0.1 | 0.1 | +0.5 ps | pass |}]
    set unseen [list {| CLK-Q-rise delay | 12 | 0.1 ns, 0.01 pF | 0.3 | 0.3 | -0.40 % | pass |} \
        {| CLK-Q-rise slew | 12 | 0.1 ns, 0.01 pF | 0.03 | 0.03 | +1.20 % | pass |} \
        {| CLK-Q-fall delay | 12 | 0.1 ns, 0.01 pF | 0.3 | 0.3 | +0.90 % | pass |} \
        {| CLK-Q-fall slew | 12 | 0.1 ns, 0.01 pF | 0.03 | 0.03 | -0.20 % | pass |}]
    set result {}
    foreach order [list $rows [lreverse $rows]] {
        lappend result [alcorn::release::bykind $order constraint {[-+][0-9.]+ ps}] [alcorn::release::bykind $order pulse {[-+][0-9.]+ ps}]
    }
    foreach order [list $unseen [lreverse $unseen]] {
        lappend result [alcorn::release::bykind $order delay {[-+][0-9.]+ %}] [alcorn::release::bykind $order slew {[-+][0-9.]+ %}]
    }
    lappend result [alcorn::release::bykind [lrange $rows 0 0] pulse {[-+][0-9.]+ ps}] \
        [flowerror {alcorn::release::bykind $rows power {[-+][0-9.]+ ps}}]
} -result {{-1.5 ps} {-2.5 ps} {-1.5 ps} {-2.5 ps} {+0.90 %} {+1.20 %} {+0.90 %} {+1.20 %} none {release summary: no kind of check row 'power'}}

test rounds-1 {the refinement rounds kept for a cell at a corner, none kept, a garbled run line and a run without its vectors} -setup {
    set root [file join $::scratch roundsroot]
    set saved $alcorn::root
    set alcorn::root $root
} -body {
    set result {}
    foreach text {
        "set c/k {\n    hold_fall {{1 2 3} {4 5}}\n    pulse {{1 2 3 4}}\n    run {{hold_fall: grown 3 times against 3.5 ps, worst probe 3.3 ps at 1 4 ns (x)} {pulse: kept as started against 3.5 ps, worst probe 3.0 ps at CLK_low at 2 ns (x)}}\n}"
        "set c/other {\n    pulse {{1 2}}\n    run {{pulse: grown once against 3.5 ps, worst probe 3.0 ps at CLK_low at 2 ns (x)}}\n}"
        "set c/k {\n    pulse {{1 2}}\n    run {{pulse: refined somehow}}\n}"
        "set c/k {\n    pulse {{1 2}}\n    run {{hold_rise: grown once against 3.5 ps, worst probe 3.0 ps at 1 2 ns (x)}}\n}"
    } {
        alcorn::writefile [file join $root config grids.tcl] $text
        catch {alcorn::release::rounds c k} message
        lappend result $message
    }
    set result
} -cleanup {
    set alcorn::root $saved
} -result {{hold_fall grown 3 times, 3 by 2; pulse kept as started, 4} {none at the corner} {config/grids.tcl: c/k run 'pulse: refined somehow' is not a refinement's line} {config/grids.tcl: c/k runs hold_rise but keeps no vectors of it}}

test unchecked-1 {every table of a check left out, by table or by timing type; pulse widths and a kept edge do not count} -body {
    set tables [dict replace [results] cell sg13g2_dfrbp_1]
    list [alcorn::release::unchecked $tables {hold_rise hold_fall}] [alcorn::release::unchecked $tables {hold_rise}] \
        [alcorn::release::unchecked $tables {removal_rising min_pulse_width}] [alcorn::release::unchecked $tables {min_pulse_width}] \
        [alcorn::release::unchecked $tables {}]
} -result {{{hold_rising of D}} {} {{removal_rising of RESET_B}} {} {}}

test unchecked-3 {the non-sequential tables of sg13g2_sdfbbp_1 are left out alone, its recovery of SET_B takes the cell} -body {
    set tables [dict replace [results] cell sg13g2_sdfbbp_1]
    foreach name {non_seq_setup_rise non_seq_hold_rise recovery_rise_SET_B} {
        dict set tables constraint $name {{0.1 0.1} {0.1 0.1}}
    }
    list [alcorn::release::unchecked $tables {non_seq_setup_rise non_seq_hold_rise}] \
        [alcorn::release::unchecked $tables {recovery_rise_SET_B}]
} -result {{} {{recovery_rising of SET_B}}}

test unchecked-2 {a table the cell never had does not keep its check} -body {
    set tables [dict replace [results] cell sg13g2_dfrbp_1]
    dict unset tables constraint hold_fall
    alcorn::release::unchecked $tables {hold_rise}
} -result {{hold_rising of D}}

test arc-2 {a missed unseen point leaves the whole cell out} -body {
    lassign [alcorn::release::assemble typ_1p50V_25C [dict create \
        sg13g2_dfrbp_1 [checked sg13g2_dfrbp_1 [list $recoveryrow] [list $unseenfail]]] x] library rows
    list $library [lmap row $rows {lindex $row 0}]
} -result {{} {alcorn:liberty:sg13g2_dfrbp_1/typ_1p50V_25C/present alcorn:liberty:typ_1p50V_25C/present}}

test arc-3 {tables that share a library table are left out together, and with both edges of the setup gone so is the cell} -body {
    lassign [alcorn::release::assemble typ_1p50V_25C [dict create \
        sg13g2_dfrbp_1 [checked sg13g2_dfrbp_1 [list $viewsrow] [list $unseenpass]]] x] library rows
    list $library [lindex $rows 0]
} -result {{} {alcorn:liberty:sg13g2_dfrbp_1/typ_1p50V_25C/present  left out of typ_1p50V_25C by our own checks: setup_rise and setup_fall +6.0 ps, and without those tables STA would not time setup_rising of D}}

test same-1 {tables that differ in leakage alone were checked alike, others not} -body {
    set tables [results]
    list [alcorn::release::same [dict replace $tables leakage {a 1.0}] $tables] \
        [alcorn::release::same [dict replace $tables constraint {}] $tables]
} -result {1 0}

# ASSEMBLY FROM KEPT VERDICTS
# A scratch root with the real cell descriptions, one kept verdict of
# sg13g2_dfrbp_1 and none of sg13g2_dfrbp_2
proc keptroot {} {
    set root [file join $::scratch root]
    file mkdir [file join $root build release typ_1p50V_25C]
    if {![file exists [file join $root cells]]} {
        file link -symbolic [file join $root cells] [file join $::repository cells]
    }
    set verdict [verdict sg13g2_dfrbp_1 pass]
    dict set verdict minutes {char 1.0 checks 0.5}
    dict set verdict text [alcorn::readfile [dict get $verdict tables]]
    alcorn::writefile [file join $root build release typ_1p50V_25C sg13g2_dfrbp_1.verdict] $verdict
    return $root
}
set repository [alcorn::path]

test kept-1 {a cell with no verdict stands pending as not built, the other is assembled} -setup {
    set alcorn::root [keptroot]
} -body {
    set output [file join $scratch kept-1.lib]
    alcorn::cmd::release typ_1p50V_25C --cells {sg13g2_dfrbp_1 sg13g2_dfrbp_2} --assemble 1 --output $output
    list [cells [alcorn::readfile $output]] [alcorn::readfile [alcorn::path build release typ_1p50V_25C pending]]
} -cleanup {
    set alcorn::root $repository
} -output "release typ_1p50V_25C sg13g2_dfrbp_1: pass, 1.5 core-minutes (tables 1.0, own checks 0.5)
release typ_1p50V_25C: 1 cells in [file join $scratch kept-1.lib]
pending: alcorn:liberty:sg13g2_dfrbp_2/typ_1p50V_25C/present  not built at typ_1p50V_25C yet
" -result {sg13g2_dfrbp_1 {alcorn:liberty:sg13g2_dfrbp_2/typ_1p50V_25C/present  not built at typ_1p50V_25C yet
}}

test kept-2 {tables changed after their checks are refused, naming the verdict} -setup {
    set alcorn::root [keptroot]
    set path [file join $scratch sg13g2_dfrbp_1 tables.tcl]
    alcorn::writefile $path [dict replace [alcorn::readfile $path] constraint {}]
} -body {
    flowerror {alcorn::cmd::release typ_1p50V_25C --cells sg13g2_dfrbp_1 --assemble 1 --output [file join $scratch kept-2.lib]}
} -cleanup {
    set alcorn::root $repository
} -result "[file join $scratch root build release typ_1p50V_25C sg13g2_dfrbp_1.verdict]: the tables of sg13g2_dfrbp_1 at typ_1p50V_25C changed after their checks"

test kept-3 {tables whose leakage alone changed are assembled} -setup {
    set alcorn::root [keptroot]
    set path [file join $scratch sg13g2_dfrbp_1 tables.tcl]
    alcorn::writefile $path [dict replace [alcorn::readfile $path] leakage {{CLK 0 D 0 RESET_B 0 IQ 0} 1.0}]
} -body {
    set output [file join $scratch kept-3.lib]
    alcorn::cmd::release typ_1p50V_25C --cells sg13g2_dfrbp_1 --assemble 1 --output $output
    cells [alcorn::readfile $output]
} -cleanup {
    set alcorn::root $repository
} -match glob -output "*1 cells in*" -result sg13g2_dfrbp_1

test kept-4 {no verdict at all: no library, and the corner stands pending} -setup {
    set alcorn::root [keptroot]
    file delete [alcorn::path build release typ_1p50V_25C sg13g2_dfrbp_1.verdict]
} -body {
    set output [file join $scratch kept-4.lib]
    alcorn::cmd::release typ_1p50V_25C --cells sg13g2_dfrbp_1 --assemble 1 --output $output
    list [file exists $output] [lmap row [split [string trim [alcorn::readfile [alcorn::path build release typ_1p50V_25C pending]]] \n] {lindex $row 0}]
} -cleanup {
    set alcorn::root $repository
} -match glob -output "*no library written*" -result {0 {alcorn:liberty:sg13g2_dfrbp_1/typ_1p50V_25C/present alcorn:liberty:typ_1p50V_25C/present}}

# SUMMARY
test largest-1 {the largest error in size, in both orders of the rows} -body {
    set rows {{| a | +1.0 ps | pass |} {| b | -7.5 ps | FAIL |} {| c | +2.0 ps | pass |}}
    list [alcorn::release::largest $rows {[-+][0-9.]+ ps}] [alcorn::release::largest [lreverse $rows] {[-+][0-9.]+ ps}]
} -result {{-7.5 ps} {-7.5 ps}}

test largest-2 {rows without a figure fail} -body {
    flowerror {alcorn::release::largest {{| a | n/a | pass |}} {[-+][0-9.]+ ps}}
} -result {release summary: no figure in the check rows}

# WORST PER CORNER
test worstcell-1 {the largest figure over the cells and its cell, in both orders; none where every cell has none} -body {
    set figures {{{+1.0 ps} a} {{-7.5 ps} b} {none c} {{+2.0 ps} d}}
    list [alcorn::release::worstcell $figures] [alcorn::release::worstcell [lreverse $figures]] \
        [alcorn::release::worstcell {{{-1.20 %} a} {{+1.19 %} b}}] [alcorn::release::worstcell {{{+1.19 %} b} {{-1.20 %} a}}] \
        [alcorn::release::worstcell {{none a} {none b}}]
} -result {{-7.5 ps (b)} {-7.5 ps (b)} {-1.20 % (a)} {-1.20 % (a)} none}

test worstcell-2 {a garbled or missing figure fails naming the cell} -body {
    list [flowerror {alcorn::release::worstcell {{{+1.0 ps} a} {{about 2 ps} b}}}] \
        [flowerror {alcorn::release::worstcell {{{} a}}}]
} -result {{release summary: 'about 2 ps' of b is not a figure} {release summary: '' of a is not a figure}}

# TRIALS PER ENTRY
test trials-1 {ten entries counted in both histories, the most trials and widenings in either order, and a single-history entry} -body {
    set result {}
    foreach first {
        {value 1e-10 trials 14 widenings 2 rest {value 1e-10 moved 1 trials 6 steps 2}}
        {value 1e-10 trials 3 method secant rest {value 1e-10 moved 0 trials 1 steps 0}}
    } second {
        {value 1e-10 trials 3 method secant rest {value 1e-10 moved 0 trials 1 steps 0}}
        {value 1e-10 trials 14 widenings 2 rest {value 1e-10 moved 1 trials 6 steps 2}}
    } {
        set trials [alcorn::release::trials [trialcell trials [list $first $second]]]
        lappend result $trials [alcorn::release::pertrial $trials]
    }
    lappend result [alcorn::release::trials [trialcell trials {{value 1e-10 trials 12 widenings 0}}]]
    lappend result [alcorn::release::pertrial [alcorn::release::trials [trialcell trials {{value 1e-10 trials 12 widenings 0}}]]]
    lappend result [alcorn::release::pertrial [alcorn::release::trials [trialcell trials {{value 1e-10 trials 12 widenings 1}}]]]
} -result {{entries 10 clocked 97 rest 15 most 20 widened 1 widest 2} {9.7 + 1.5, most 20, 1 widened (up to 2 times)} {entries 10 clocked 97 rest 15 most 20 widened 1 widest 2} {9.7 + 1.5, most 20, 1 widened (up to 2 times)} {entries 10 clocked 102 rest 9 most 12 widened 0 widest 0} {10.2 + 0.9, most 12} {10.2 + 0.9, most 12, 1 widened (up to once)}}

test trials-2 {a missing result, a garbled count in either history or of widenings, and tables without a grid fail naming the file} -body {
    set result {}
    foreach trials {
        {none}
        {{value 1e-10 trials many}}
        {{value 1e-10 rest {value 1e-10 trials 1}}}
        {{value 1e-10 trials 10 widenings 0 rest {value 1e-10 moved 0 steps 0}}}
        {{value 1e-10 trials 10 widenings 0 rest {value}}}
        {{value 1e-10 trials 10 rest {value 1e-10 moved 0 trials 1 steps 0}}}
        {{value 1e-10 trials 10 method bisection widenings twice}}
    } {
        set path [trialcell trials $trials]
        lappend result [string map [list [file dirname $path] CELL] [flowerror {alcorn::release::trials $path}]]
    }
    alcorn::writefile $path {cell sg13g2_dlhq_1 corner typ_1p50V_25C}
    lappend result [string map [list [file dirname $path] CELL] [flowerror {alcorn::release::trials $path}]]
    alcorn::writefile $path {cell sg13g2_dlhq_1 corner typ_1p50V_25C grids {setup_rise {{0.1} {0.3}}}}
    lappend result [string map [list [file dirname $path] CELL] [flowerror {alcorn::release::trials $path}]]
} -result {{CELL/setup_rise/e0_0/result.tcl: cannot be read} {CELL/setup_rise/e0_0/result.tcl: no count of trials} {CELL/setup_rise/e0_0/result.tcl: no count of trials} {CELL/setup_rise/e0_0/result.tcl: no count of the rest history's trials} {CELL/setup_rise/e0_0/result.tcl: no count of the rest history's trials} {CELL/setup_rise/e0_0/result.tcl: no count of widenings and no secant estimate} {CELL/setup_rise/e0_0/result.tcl: widenings 'twice' is not a count} {CELL/tables.tcl: no grids} {CELL/tables.tcl: no grid of setup_fall}}

file delete -force $scratch
foreach name {verdict cells square results keptroot checked trialcell} {
    rename $name {}
}
unset -nocomplain scratch cell failrow repository passrow recoveryrow viewsrow unseenpass unseenfail
cleanupTests
