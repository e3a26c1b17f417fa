source [file join [file dirname [info script]] helpers.tcl]
source [file join $casedir char support.tcl]
set globals [info globals]

set scratch [chartest::scratch scan]
set repository [alcorn::path]
set cell [alcorn::cell::load sg13g2_sdfbbp_1]
set tables [alcorn::constraint::tables $cell]

proc scancontext {} {
    set ctx [chartest::context $::scratch]
    dict set ctx cell $::cell
    dict for {name table} $::tables {
        dict set ctx grids $name {{0.0186} {0.0186}}
    }
    return $ctx
}

# Level of NODE at TIME over a staged trial: its PWL story, or the DC
# level of a held source
proc levelat {built node off time} {
    set prep [dict get $built prep]
    if {[regexp -line "^V$node $node 0 (\\S+)\$" $prep -> value]} {
        return $value
    }
    set tc [lindex [alcorn::constraint::timing [dict get $built window] $off] 0]
    chartest::at [chartest::joined $prep [dict get $built deck] $node $off $tc] $time
}

# What a staged trial stores before its trial clock edge and what that
# edge stores, read from the circuit: a low SET_B stores 1 over a low
# RESET_B, and a clock rise takes SCD while SCE is high, else D. The
# stored value is the one at READY, the end of the preparing edges.
proc story {built off} {
    set prep [dict get $built prep]
    set ready [chartest::ready $prep]
    set tc [lindex [alcorn::constraint::timing [dict get $built window] $off] 0]
    set clock [chartest::joined $prep [dict get $built deck] CLK $off $tc]
    set value {apply {{built off time q} {
        lassign [lmap pin {SET_B RESET_B SCE SCD D} {expr {[levelat $built $pin $off $time] > 0.75}}] set reset select scan data
        expr {!$set ? 1 : !$reset ? 0 : $q eq "edge" ? ($select ? $scan : $data) : $q}
    }}}
    set q 0
    set stored {}
    foreach crossing [chartest::crossings $clock 0.75] {
        lassign $crossing time edge
        if {$stored eq {} && $time > $ready} {
            set stored [{*}$value $built $off $ready $q]
        }
        if {$edge eq "rise"} {
            set q [{*}$value $built $off $time edge]
        }
    }
    list $stored $q
}

# The same for a non-sequential deck, which has no clock edge: Q follows
# SET_B and RESET_B alone, 1 while SET_B is low, 0 while RESET_B alone is
# low, and holds otherwise.
proc releases {built off} {
    set prep [dict get $built prep]
    set ready [chartest::ready $prep]
    set tc [lindex [alcorn::constraint::timing [dict get $built window] $off] 0]
    set times {}
    foreach pin {SET_B RESET_B} {
        foreach crossing [chartest::crossings [chartest::joined $prep [dict get $built deck] $pin $off $tc] 0.75] {
            lappend times [lindex $crossing 0]
        }
    }
    set q {}
    set stored {}
    foreach time [lsort -real [concat $ready $times]] {
        lassign [lmap pin {SET_B RESET_B} {expr {[levelat $built $pin $off [expr {$time + 1e-12}]] > 0.75}}] set reset
        set q [expr {!$set ? 1 : !$reset ? 0 : $q}]
        if {$stored eq {}} {
            set stored $q
        }
    }
    list $stored $q
}

# TABLES
test tables-1 {the scan views, the inverted SCE view, the preset tables and the non-sequential tables} -body {
    dict map {name table} $tables {
        list [dict get $table pin] [dict get $table edge] [dict get $table stored] [dict get $table expect] \
            [alcorn::constraint::rail $table] [dict get $table family]
    }
} -result {setup_rise {D rise 0 1 0 setup_rise} setup_fall {D fall 1 0 0 setup_fall} hold_rise {D rise 1 0 0 hold_rise} hold_fall {D fall 0 1 0 hold_fall} recovery_rise {RESET_B rise 0 1 0 recovery_rise} removal_rise {RESET_B rise 0 0 0 removal_rise} setup_rise_SCD {SCD rise 0 1 0 setup_rise} setup_fall_SCD {SCD fall 1 0 0 setup_fall} hold_rise_SCD {SCD rise 1 0 0 hold_rise} hold_fall_SCD {SCD fall 0 1 0 hold_fall} setup_rise_SCE_D0 {SCE rise 0 1 0 setup_rise} setup_fall_SCE_D0 {SCE fall 1 0 0 setup_fall} hold_rise_SCE_D0 {SCE rise 1 0 0 hold_rise} hold_fall_SCE_D0 {SCE fall 0 1 0 hold_fall} setup_rise_SCE_D1 {SCE rise 1 0 0 setup_rise} setup_fall_SCE_D1 {SCE fall 0 1 0 setup_fall} hold_rise_SCE_D1 {SCE rise 0 1 0 hold_rise} hold_fall_SCE_D1 {SCE fall 1 0 0 hold_fall} recovery_rise_SET_B {SET_B rise 1 0 1 recovery_rise} removal_rise_SET_B {SET_B rise 1 1 1 removal_rise} non_seq_setup_rise {SET_B rise 1 0 0 recovery_rise} non_seq_hold_rise {SET_B rise 1 1 1 removal_rise}}

# Each deck, read through the cell's own logic, must store the table's
# value before the trial, and at a relaxed offset the value it expects.
test deck-1 {every clocked table stores its stored value first and its expected value at a relaxed trial} -body {
    set ctx [scancontext]
    set wrong {}
    dict for {name table} $tables {
        if {[dict exists $table related]} continue
        set built [alcorn::constraint::deck $ctx $table 18.6e-12 18.6e-12]
        set story [story $built 1e-9]
        if {$story ne [list [dict get $table stored] [dict get $table expect]]} {
            lappend wrong $name $story
        }
    }
    set wrong
} -result {}

test deck-3 {a non-sequential table holds 1 from the start; a relaxed setup stores 0 and a relaxed hold keeps 1} -body {
    set ctx [scancontext]
    lmap name {non_seq_setup_rise non_seq_hold_rise} {
        set table [dict get $tables $name]
        set built [alcorn::constraint::deck $ctx $table 18.6e-12 18.6e-12]
        list [releases $built 1e-9] [dict get $table stored] [dict get $table expect] [dict get $built window clock] \
            [expr {[dict exists $built window trigger] ? [dict get $built window trigger] : {}}]
    }
} -result {{{1 0} 1 0 RESET_B SET_B} {{1 1} 1 1 RESET_B {}}}

# Recorded by scan/record.tcl at the fastest slews: SET_B released at the
# relaxed offset, 0.10 and 0.07 ns before RESET_B, then 0, 0.04 and
# 0.08 ns before it.
proc released {name} {
    set text [alcorn::readfile [file join $::casedir scan $name.out]]
    set result {}
    set block {}
    foreach line [split $text \n] {
        append block $line \n
        if {$line eq "@@end@@"} {
            lappend result [dict get [alcorn::outcome::parse $block $name.out] figures]
            set block {}
        }
    }
    return $result
}

test nonseq-1 {SET_B released well before RESET_B lets Q fall in time; 0.07 ns before, Q comes back to 1} -body {
    lassign [released non_seq_setup_rise] relaxed near far
    set params [dict create vdd 1.5 expect 0 relaxed [dict get $relaxed delay]]
    list [format %.4g [dict get $relaxed delay]] [lmap figures [list $relaxed $near $far] {alcorn::outcome::judge $figures latch_setup $params}]
} -result {1.179e-10 {pass pass fail}}

test nonseq-2 {SET_B released with RESET_B or 0.04 ns before keeps Q at 1; 0.08 ns before, Q drops} -body {
    lmap figures [released non_seq_hold_rise] {alcorn::outcome::judge $figures removal {vdd 1.5 rail 1}}
} -result {pass pass fail}

test deck-2 {the moving pin of each view crosses on its own edge} -body {
    set ctx [scancontext]
    dict map {name table} $tables {
        set built [alcorn::constraint::deck $ctx $table 18.6e-12 18.6e-12]
        set pin [dict get $table pin]
        set tc [lindex [alcorn::constraint::timing [dict get $built window] 1e-9] 0]
        lindex [chartest::crossings [chartest::joined [dict get $built prep] [dict get $built deck] $pin 1e-9 $tc] 0.75] end 1
    }
} -result {setup_rise rise setup_fall fall hold_rise rise hold_fall fall recovery_rise rise removal_rise rise setup_rise_SCD rise setup_fall_SCD fall hold_rise_SCD rise hold_fall_SCD fall setup_rise_SCE_D0 rise setup_fall_SCE_D0 fall hold_rise_SCE_D0 rise hold_fall_SCE_D0 fall setup_rise_SCE_D1 rise setup_fall_SCE_D1 fall hold_rise_SCE_D1 rise hold_fall_SCE_D1 fall recovery_rise_SET_B rise removal_rise_SET_B rise non_seq_setup_rise rise non_seq_hold_rise rise}

# HELD PINS
test held-1 {a held pin that no source drives is put in at its level, a driven one is left} -body {
    set ctx [scancontext]
    alcorn::char::heldsources $ctx [list "VSCE SCE 0 PWL(0 1.5)" "VD D 0 PWL(0 0)"]
} -result {{VSCD SCD 0 0} {VSET_B SET_B 0 1.5}}

test held-2 {a cell with nothing held gets no source} -body {
    set ctx [chartest::context $scratch]
    alcorn::char::heldsources $ctx {}
} -result {}

# The clear and preset decks hold the pins the other one does not move.
test held-3 {the preset deck drives SET_B, the clear deck holds it high} -body {
    set ctx [scancontext]
    lassign [alcorn::char::cleardeck $ctx {CLK 0 D 1} 18.6e-12 {1e-15} Q] clear
    lassign [alcorn::char::cleardeck $ctx {CLK 0 D 1} 18.6e-12 {1e-15} Q preset] preset
    list [lsearch -all -inline -regexp [split $clear \n] {^VSET_B|^VSCE}] \
        [regexp -line {^VSET_B SET_B 0 PWL\(0 1.5 8.031e-09 1.5 } $preset] \
        [llength [regexp -all -inline -line {^VSET_B } $preset]]
} -result {{{VSCE SCE 0 0} {VSET_B SET_B 0 1.5}} 1 1}

test cleared-1 {a clear drops Q and raises Q_N, a preset the other way round} -body {
    list [alcorn::char::cleared $cell] [alcorn::char::cleared $cell preset]
} -result {{Q fall Q_N rise} {Q rise Q_N fall}}

# SET_B PULSE
# Q is clocked to 0 in every side state before SET_B is pulsed low, and
# the pulse must leave Q at 1.
test pulse-1 {the SET_B pulse starts from a stored 0 in each side state} -body {
    set ctx [scancontext]
    lmap side {{CLK 0 D 0} {CLK 0 D 1} {CLK 1 D 0} {CLK 1 D 1}} {
        set built [alcorn::constraint::pulsedeck $ctx SET_B low 18.6e-12 1e-9 $side]
        set prep [dict get $built prep]
        set ready [chartest::ready $prep]
        set clock [chartest::points $prep CLK]
        set data [chartest::points $prep D]
        set stored [lmap crossing [chartest::crossings $clock 0.75] {
            expr {[lindex $crossing 1] eq "rise" ? [chartest::at $data [lindex $crossing 0]] > 0.75 : [continue]}
        }]
        list [lindex $stored end] [expr {[chartest::at $clock $ready] > 0.75}] [expr {[chartest::at $data $ready] > 0.75}] \
            [regexp -line {^VSET_B SET_B 0 PWL\(0 1.5 \{} [dict get $built deck]] [dict get $built rule]
    }
} -result {{0 0 0 1 removal} {0 0 1 1 removal} {0 1 0 1 removal} {0 1 1 1 removal}}

# The preset's removal and pulse keep Q at the preset 1: just inside and
# just past 10 % of the rail below it, and a Q that the clear took.
test presetrule-1 {Q kept at 1 passes, dipping past 10 % or held at 0 fails} -body {
    set params {vdd 1.5 expect 1 rail 1}
    lmap vmin {1.36 1.34 0.0} {
        alcorn::outcome::judge [dict create settled 1 final [expr {max($vmin, 1.5 * ($vmin > 1))}] vmin $vmin vmax 1.5] removal $params
    }
} -result {pass fail fail}

# SHARED TABLES
# Two views on one grid whose entries each win somewhere
set views [dict create cell sg13g2_sdfbbp_1 \
    grids {one {{0.1 0.2} {0.1 0.3}} two {{0.1 0.2} {0.1 0.3}} three {{0.1 0.4} {0.1 0.3}}} \
    constraint {one {{0.05 -0.02} {0.11 0.07}} two {{0.04 0.01} {0.12 0.06}} three {{0 0} {0 0}}}]

test larger-1 {entry by entry the larger of two views} -body {
    alcorn::liberty::larger $views {one two}
} -result {{0.05 0.01} {0.12 0.07}}

test larger-2 {the same in the other order} -body {
    alcorn::liberty::larger $views {two one}
} -result {{0.05 0.01} {0.12 0.07}}

test larger-3 {one view is written as it is} -body {
    alcorn::liberty::larger $views {one}
} -result {{0.05 -0.02} {0.11 0.07}}

test larger-4 {views on different grids fail} -body {
    flowerror {alcorn::liberty::larger $views {one three}}
} -result "sg13g2_sdfbbp_1: three and one lie on different grids"

# A shared model value is within when its passing trial passes in every
# view and its failing trial fails in at least one.
test joined-1 {the passing trial fails in one view, first or last} -body {
    list [alcorn::verify::joined {{fail fail} {pass pass}}] [alcorn::verify::joined {{pass pass} {fail fail}}]
} -result {{fail fail} {fail fail}}

test joined-2 {the failing trial fails in one view, first or last} -body {
    list [alcorn::verify::joined {{pass fail} {pass pass}}] [alcorn::verify::joined {{pass pass} {pass fail}}]
} -result {{pass fail} {pass fail}}

test joined-3 {a single view is its own outcome} -body {
    alcorn::verify::decide {*}[alcorn::verify::joined {{pass pass}}]
} -result miss

test joined-4 {a garbled outcome fails} -body {
    flowerror {alcorn::verify::joined {{pass maybe}}}
} -result "constraint check: 'maybe' is not a trial outcome"

test joined-5 {a view with one outcome fails} -body {
    flowerror {alcorn::verify::joined {{pass fail} {pass}}}
} -result "constraint check: 'pass' is not a passing and a failing outcome"

test joined-6 {no view fails} -body {
    flowerror {alcorn::verify::joined {}}
} -result "constraint check: no outcomes to join"

# LIBERTY
# The sg13g2_dfrbp_1 fixture grown to the scan flip-flop: each new table
# starts with its own value, and the SCE_D1 view wins at two entries.
source [file join $casedir liberty tables.tcl]
proc scanresults {} {
    set saved $::cell
    set ::cell [alcorn::cell::load sg13g2_dfrbp_1]
    set result [results]
    set ::cell $saved
    dict set result cell sg13g2_sdfbbp_1
    set preset {}
    foreach {name first} {d_Q_rise 0.85 t_Q_rise 0.95 e_Q_rise 0.0205 d_Q_N_fall 0.86 t_Q_N_fall 0.96 e_Q_N_fall 0.0206} {
        dict set preset $name [square $first]
    }
    dict set result preset $preset
    set slews [lindex [dict get $result grids delay] 0]
    foreach {name first} {setup_rise_SCD 0.13 setup_fall_SCD 0.14 hold_rise_SCD 0.23 hold_fall_SCD 0.24
            setup_rise_SCE_D0 0.15 setup_fall_SCE_D0 0.16 hold_rise_SCE_D0 0.25 hold_fall_SCE_D0 0.26
            setup_rise_SCE_D1 0.151 setup_fall_SCE_D1 0.159 hold_rise_SCE_D1 0.249 hold_fall_SCE_D1 0.261
            recovery_rise_SET_B 0.33 removal_rise_SET_B 0.43 non_seq_setup_rise 0.17 non_seq_hold_rise 0.07} {
        dict set result grids $name [list $slews $slews]
        dict set result constraint $name [square $first]
    }
    dict set result pulse SET_B_low [list $slews {0.54 0.6}]
    foreach pin {SCD SCE SET_B} {
        foreach state [alcorn::power::quiet $::cell $pin] {
            dict set result passive $pin energy $state {rise {0.0301 0.031} fall {0.0302 0.031}}
        }
        dict set result passive $pin capacitance {rise 0.002 fall 0.0021}
    }
    set leakage {}
    foreach state [dict get $::cell states] {
        lappend leakage $state 1000.0
    }
    dict set result leakage $leakage
    return $result
}

# The timing groups of a pin, each as its related pin, type and the first
# value of each table in it
proc groups {text pin} {
    set start [string first "    pin ($pin) \{" $text]
    set end [string first "\n    \}" $text $start]
    set result {}
    set body [string range $text $start $end]
    set power [string first "      internal_power () \{" $body]
    set body [string range $body 0 [expr {$power < 0 ? "end" : $power - 1}]]
    foreach chunk [lrange [split [string map [list "      timing () \{" \x01] $body] \x01] 1 end] {
        regexp {related_pin : "(\w+)";} $chunk -> related
        regexp {timing_type : (\w+);} $chunk -> type
        set firsts [lmap {whole group first} [regexp -all -inline {(\w+) \(\w+\) \{[^\}]*?values \("([0-9.]+)} $chunk] {list $group $first}]
        lappend result [list $related $type {*}$firsts]
    }
    return $result
}

test liberty-1 {the ff group with its preset, and CLK to Q only with both asynchronous pins released} -body {
    set text [alcorn::liberty::cell [scanresults] [alcorn::liberty::scales [alcorn::corners::spec typ_1p50V_25C]]]
    regexp {ff \(IQ, IQN\) \{([^\}]*)\}} $text -> ff
    list [regsub -all {\s+} [string trim $ff] { }] [lsort -unique [regexp -all -inline {when : "RESET_B&SET_B";} $text]] \
        [lsort -unique [regexp -all -inline {sdf_cond : "[^"]*";} $text]]
} -result {{clocked_on : "CLK"; next_state : "(D&!SCE)|(SCD&SCE)"; clear : "!RESET_B"; preset : "!SET_B"; clear_preset_var1 : "H"; clear_preset_var2 : "L";} {{when : "RESET_B&SET_B";}} {{sdf_cond : "RESET_B == 1'b1 && SET_B == 1'b1";}}}

test liberty-2 {SET_B raises Q as a preset and drops Q_N as a clear} -body {
    set text [alcorn::liberty::cell [scanresults] [alcorn::liberty::scales [alcorn::corners::spec typ_1p50V_25C]]]
    lmap pin {Q Q_N} {
        lmap group [groups $text $pin] {lrange $group 0 2}
    }
} -result {{{CLK rising_edge {cell_rise 0.61}} {RESET_B clear {cell_fall 0.81}} {SET_B preset {cell_rise 0.85}}} {{CLK rising_edge {cell_rise 0.63}} {RESET_B preset {cell_rise 0.82}} {SET_B clear {cell_fall 0.86}}}}

# The SCE tables are the larger of the two views entry by entry: 0.151
# over 0.15 at the first entry of setup_rise, 0.16 over 0.159 at that of
# setup_fall, and the same for hold.
test liberty-3 {each constraint of SCE is the larger of its two views} -body {
    set text [alcorn::liberty::cell [scanresults] [alcorn::liberty::scales [alcorn::corners::spec typ_1p50V_25C]]]
    list [groups $text SCE] [lrange [groups $text SET_B] 0 1]
} -result {{{CLK setup_rising {rise_constraint 0.151} {fall_constraint 0.16}} {CLK hold_rising {rise_constraint 0.25} {fall_constraint 0.261}}} {{CLK recovery_rising {rise_constraint 0.33}} {CLK removal_rising {rise_constraint 0.43}}}}

test liberty-4 {the non-sequential checks of SET_B against RESET_B rising} -body {
    set text [alcorn::liberty::cell [scanresults] [alcorn::liberty::scales [alcorn::corners::spec typ_1p50V_25C]]]
    lrange [groups $text SET_B] 2 3
} -result {{RESET_B non_seq_setup_rising {rise_constraint 0.17}} {RESET_B non_seq_hold_rising {rise_constraint 0.07}}}

test liberty-5 {tables a corner has not characterised yet are named as such, not as misses} -body {
    set result [scanresults]
    foreach name {non_seq_setup_rise non_seq_hold_rise} {
        dict unset result constraint $name
    }
    set text [alcorn::liberty::cell $result [alcorn::liberty::scales [alcorn::corners::spec typ_1p50V_25C]]]
    list [regexp -all -inline {/\* non_seq[^*]*\*/} $text] [regexp -all {left out} $text]
} -result {{{/* non_seq_setup_rising to RESET_B: not characterised at this corner yet */} {/* non_seq_hold_rising to RESET_B: not characterised at this corner yet */}} 0}

# DESCRIPTIONS
proc description {name map} {
    set root [file join $::scratch cells-$name]
    file mkdir [file join $root cells]
    set text [alcorn::readfile [file join $::repository cells sg13g2_sdfbbp_1.tcl]]
    alcorn::writefile [file join $root cells $name.tcl] [string map $map $text]
    return $root
}

test description-1 {a held pin that is no input names the file} -setup {
    set alcorn::root [description noheld {"set held \{SCE 0" "set held \{Q 0"}]
} -body {
    flowerror {alcorn::cell::load noheld}
} -cleanup {
    set alcorn::root $repository
} -result "[file join $scratch cells-noheld cells noheld.tcl]: 'Q' is held or viewed but is no input pin"

test description-2 {a held level that is no logic level names the file} -setup {
    set alcorn::root [description nolevel {"held \{SCE 1 D 0\}" "held \{SCE 2 D 0\}"}]
} -body {
    flowerror {alcorn::cell::load nolevel}
} -cleanup {
    set alcorn::root $repository
} -result "[file join $scratch cells-nolevel cells nolevel.tcl]: 'SCE' is held at '2', not 0 or 1"

test description-3 {a view without its pin names the file} -setup {
    set alcorn::root [description nopin {"SCD    \{pin SCD held" "SCD    \{held"}]
} -body {
    flowerror {alcorn::cell::load nopin}
} -cleanup {
    set alcorn::root $repository
} -result "[file join $scratch cells-nopin cells nopin.tcl]: view SCD names no pin"

test description-4 {a view's table without a pass rule names the cell, type and pin} -setup {
    set alcorn::root [description norule {"\{pin SCE     related CLK type hold_rising     rule flipflop\}" ""}]
} -body {
    flowerror {alcorn::constraint::tables [alcorn::cell::load norule]}
} -cleanup {
    set alcorn::root $repository
} -result "norule: the hold_rising arc of SCE has no pass rule"

test inputs-1 {every input, the roles first} -body {
    alcorn::cell::inputs $cell
} -result {CLK D RESET_B SCD SCE SET_B}

# CLEANUP
foreach name {released releases scancontext levelat story description scanresults square results groups} {
    rename $name {}
}
chartest::cleanup
apply {{keep} {
    foreach name [info globals] {
        if {$name ni $keep} {
            unset ::$name
        }
    }
}} $globals
cleanupTests
