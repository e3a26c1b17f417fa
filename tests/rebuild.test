source [file join [file dirname [info script]] helpers.tcl]
set globals [info globals]

set source [file join $casedir rebuild sample.lib]
set sample [alcorn::readfile $source]
set dfrbp [alcorn::cell::load sg13g2_dfrbp_1]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-rebuild-[pid]]
file mkdir $scratch

# The sample with line NUMBER (1-based) replaced by LINE
proc edited {number line} {
    set lines [split $::sample \n]
    join [lreplace $lines $number-1 $number-1 $line] \n
}

proc linenumber {pattern} {
    expr {[lsearch -glob [split $::sample \n] $pattern] + 1}
}

# A result of the sample's cell with the given tables {name {index1 index2 rows}}
proc result {tables} {
    set result [dict create cell sg13g2_dfrbp_1 corner typ_1p20V_25C grids {} constraint {}]
    dict for {name table} $tables {
        lassign $table index1 index2 rows
        dict set result grids $name [list $index1 $index2]
        dict set result constraint $name $rows
    }
    return $result
}

# CHOSEN TABLES
test names-1 {every latch table, a flip-flop's clear and preset tables, and no clock gate} -body {
    list {*}[lmap cellname {sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_dfrbp_1 sg13g2_sdfbbp_1} {
        alcorn::rebuild::names [alcorn::cell::load $cellname]
    }] [flowerror {alcorn::rebuild::names [alcorn::cell::load sg13g2_lgcp_1]}]
} -result {{setup_rise setup_fall hold_rise hold_fall} {setup_rise setup_fall hold_rise hold_fall recovery_rise removal_rise} {recovery_rise removal_rise} {recovery_rise removal_rise recovery_rise_SET_B removal_rise_SET_B} {sg13g2_lgcp_1: no constraint tables of a clockgate are written again}}

# LIBRARY TEXT
test span-1 {the recovery group, the removal comment, and no group for a pin type that is absent} -body {
    set lines [split $sample \n]
    list [alcorn::rebuild::span $lines sg13g2_dfrbp_1 RESET_B recovery_rising CLK $source] \
        [alcorn::rebuild::span $lines sg13g2_dfrbp_1 RESET_B removal_rising CLK $source] \
        [alcorn::rebuild::span $lines sg13g2_dfrbp_1 RESET_B min_pulse_width RESET_B $source] \
        [alcorn::rebuild::span $lines sg13g2_dfrbp_1 CLK recovery_rising CLK $source]
} -result {{26 33} {34 34} {35 41} {}}

test span-2 {a missing cell or pin and an open group name the file} -body {
    list [flowerror {alcorn::rebuild::span [split $sample \n] sg13g2_dfrbp_2 RESET_B removal_rising CLK $source}] \
        [flowerror {alcorn::rebuild::span [split $sample \n] sg13g2_dfrbp_1 SET_B removal_rising CLK $source}] \
        [flowerror {alcorn::rebuild::span [split [edited [linenumber "      \}"] "      "] \n] sg13g2_dfrbp_1 CLK removal_rising CLK $source}]
} -result [list "$source: no cell sg13g2_dfrbp_2" "$source:16: cell sg13g2_dfrbp_1 has no pin SET_B" \
    "$source:20: a timing group of pin CLK of sg13g2_dfrbp_1 is not closed"]

test references-1 {the committed recovery table with its template's indices; none for a table left out} -body {
    alcorn::rebuild::references $sample $dfrbp {recovery_rise removal_rise} $source
} -result {recovery_rise {{0.0186 2.5074} {0.0186 0.6408 2.5074} {{0.2 0.1 -0.004} {0.73 0.6 0.49}}}}

test references-2 {a garbled value, a missing template and a short row name the file} -body {
    set values [linenumber {*values ("0.2, 0.1, -0.004", \\}]
    list [flowerror {alcorn::rebuild::references [edited $values {          values ("0.2, 0.1x, -0.004", \\}] $dfrbp recovery_rise $source}] \
        [flowerror {alcorn::rebuild::references [string map {"lu_table_template (constraint_2x3_1)" "lu_table_template (other)"} $sample] $dfrbp recovery_rise $source}] \
        [flowerror {alcorn::rebuild::references [edited $values {          values ("0.2, 0.1", \\}] $dfrbp recovery_rise $source}]
} -result [list "$source: '0.1x' in rise_constraint of template constraint_2x3_1 is not a number" \
    "$source: no template constraint_2x3_1" \
    "$source: rise_constraint of template constraint_2x3_1 does not fill its template"]

# SPLICE
test splice-1 {the committed table written again on its own grid leaves the text byte for byte} -body {
    set result [result [alcorn::rebuild::references $sample $dfrbp recovery_rise $source]]
    expr {[alcorn::rebuild::splice $sample $result $source] eq $sample}
} -result 1

test splice-2 {a table left out is written in the comment's place on the library's own template} -body {
    set result [result {removal_rise {{0.0186 2.5074} {0.0186 2.5074} {{-0.1 0.02} {-0.6 -0.45}}}}]
    set lines [split [alcorn::rebuild::splice $sample $result $source] \n]
    lrange $lines 34 42
} -result [list "      timing () \{" "        related_pin : \"CLK\";" "        timing_type : removal_rising;" \
    "        rise_constraint (constraint_2x2_0) \{" "          values (\"-0.1, 0.02\", \\" "            \"-0.6, -0.45\");" \
    "        \}" "      \}" "      timing () \{"]

test splice-3 {a grid the library lacks adds a template of a fresh name after the last one} -body {
    set result [result {removal_rise {{0.0186 1} {0.0186 2.5074} {{-0.1 0.02} {-0.6 -0.45}}}}]
    set lines [split [alcorn::rebuild::splice $sample $result $source] \n]
    list {*}[lrange $lines 15 20] [regexp -inline {rise_constraint \(\S+\)} [join [lrange $lines 40 50] \n]]
} -result [list "  lu_table_template (constraint_2x2_0_r1) \{" "    variable_1 : constrained_pin_transition;" \
    "    variable_2 : related_pin_transition;" "    index_1 (\"0.0186, 1\");" "    index_2 (\"0.0186, 2.5074\");" "  \}" \
    {{rise_constraint (constraint_2x2_0_r1)}}]

test splice-4 {a table that missed goes back to the comment; a cell without the group fails} -body {
    set result [result [alcorn::rebuild::references $sample $dfrbp recovery_rise $source]]
    set lines [split [alcorn::rebuild::splice $sample $result $source recovery_rise] \n]
    list [lindex $lines 26] [llength $lines] \
        [flowerror {alcorn::rebuild::splice [edited [linenumber "*timing_type : recovery_rising;"] "        timing_type : setup_rising;"] $result $source}]
} -result [list {      /* recovery_rising to CLK left out: it misses its bound between grid points */} 39 \
    "$source: cell sg13g2_dfrbp_1 has no recovery_rising group of RESET_B to CLK to write again"]

# STAMP
test stamp-1 {each rebuild is named once, in turn, after those before it, and a head that bin/alcorn did not write fails} -body {
    set once [alcorn::rebuild::stamp $sample "bin/alcorn rebuild typ_1p20V_25C" $source]
    set twice [alcorn::rebuild::stamp $once "bin/alcorn rebuild typ_1p20V_25C --jobs 2" $source]
    set again [alcorn::rebuild::stamp $twice "bin/alcorn rebuild typ_1p20V_25C" $source]
    list [lindex [split $once \n] 0] [lindex [split $twice \n] 0] [lindex [split $again \n] 0] \
        [flowerror {alcorn::rebuild::stamp [edited 1 "/* written elsewhere */"] x $source}]
} -result [list "/* Generated by 'bin/alcorn release typ_1p20V_25C --cells sg13g2_dfrbp_1', constraint tables written again by 'bin/alcorn rebuild typ_1p20V_25C' from our own ngspice runs on the extracted netlists; do not edit. */" \
    "/* Generated by 'bin/alcorn release typ_1p20V_25C --cells sg13g2_dfrbp_1', constraint tables written again by 'bin/alcorn rebuild typ_1p20V_25C', then by 'bin/alcorn rebuild typ_1p20V_25C --jobs 2' from our own ngspice runs on the extracted netlists; do not edit. */" \
    "/* Generated by 'bin/alcorn release typ_1p20V_25C --cells sg13g2_dfrbp_1', constraint tables written again by 'bin/alcorn rebuild typ_1p20V_25C --jobs 2', then by 'bin/alcorn rebuild typ_1p20V_25C' from our own ngspice runs on the extracted netlists; do not edit. */" \
    "$source:1: not a library that bin/alcorn wrote"]

# MOVES AND ERRORS
# The old table is read off its grid in both axes and in its last
# interval; the largest move is taken by size, whichever sign it has. By
# hand, the old table at the new points is 0.275, 0.35, 0.6 and 0.75 ns.
test moves-1 {the largest move from the old table by size, in both orders of sign} -body {
    set reference {{0.0 1.0 2.0} {0.0 2.0} {{0.1 0.2} {0.3 0.5} {0.6 1.0}}}
    set grids {removal_rise {{0.5 1.5} {1.0 2.0}}}
    lmap rows {{{0.277 0.351} {0.600 0.745}} {{0.282 0.351} {0.600 0.746}}} {
        lassign [dict get [alcorn::rebuild::moves [dict create grids $grids constraint [dict create removal_rise $rows]] \
            [dict create removal_rise $reference]] removal_rise] move pinslew clockslew
        list [format %.3f $move] $pinslew $clockslew
    }
} -result {{-5.000 1.5 2.0} {7.000 0.5 1.0}}

test moves-2 {a table that the library left out has no move} -body {
    alcorn::rebuild::moves [dict create grids {removal_rise {{0.5} {1.0}}} constraint {removal_rise {{0.1}}}] {}
} -result {}

test error-1 {a check row gives its error and names; a garbled one names the verdict} -body {
    list [alcorn::rebuild::error "| hold_rise | 12 | 12 | none | 0.04, 0.37 ns | 0.0993 | 0.0983 | 0.0973, 0.0983 | +1.0 ps | pass |" v] \
        [flowerror {alcorn::rebuild::error "| hold_rise | 12 | 12 | none | 0.04, 0.37 ns | 0.0993 | 0.0983 | 0.0973, 0.0983 | +1.x ps | pass |" v}] \
        [flowerror {alcorn::rebuild::error "| hold_rise | 12 |" v}]
} -result {{+1.0 hold_rise} {v: check row '| hold_rise | 12 | 12 | none | 0.04, 0.37 ns | 0.0993 | 0.0983 | 0.0973, 0.0983 | +1.x ps | pass |' is garbled} {v: check row '| hold_rise | 12 |' is garbled}}

# STEP
test step-1 {an unknown option and a bad count stop before any run} -body {
    list [catch {alcorn::cmd::rebuild typ_1p20V_25C --tables x} message] $message \
        [catch {alcorn::cmd::rebuild typ_1p20V_25C --jobs -1} message] $message
} -result [list 1 {unknown option --tables} 1 {--jobs must be a count, not '-1'}]

# CLEANUP
file delete -force $scratch
foreach name {edited linenumber result} {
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
