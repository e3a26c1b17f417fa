source [file join [file dirname [info script]] helpers.tcl]
source [file join $casedir char support.tcl]
set globals [info globals]

set scratch [chartest::scratch quiet]
set largest 2.5074e-9
set limit 5e-9
set rounding 0.1e-12   ;# s, the decks write times to six digits

# RAMPS
# Every ramp {node start end} of the PWL sources of a deck, the times
# evaluated at off and tc
proc ramps {deck {off 0} {tc 0}} {
    set result {}
    foreach {whole node} [regexp -all -inline -line {^V(\S+) \S+ 0 PWL\(} $deck] {
        set points [chartest::points $deck $node $off $tc]
        foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
            if {$t1 eq ""} break
            if {$v0 != $v1} {
                lappend result [list $node $t0 $t1 [expr {$v1 > $v0 ? "rise" : "fall"}]]
            }
        }
    }
    return $result
}

# Quiet time before each measured edge of a delay deck: from the end of
# every ramp that starts before it to the start of the edge named by the
# trigger of each d_ measure
proc delayquiet {deck} {
    set all [ramps $deck]
    set result {}
    foreach {whole node edge count} [regexp -all -inline -line {^meas tran d_\S+ trig v\((\S+)\) val=\S+ (rise|fall)=(\d+)} $deck] {
        set own [lmap ramp $all {expr {[lindex $ramp 0] eq $node && [lindex $ramp 3] eq $edge ? $ramp : [continue]}}]
        if {[llength $own] < $count} {
            error "no $edge $count of $node"
        }
        set trigger [lindex $own $count-1]
        set start [lindex $trigger 1]
        set quiet Inf
        foreach ramp $all {
            if {$ramp ne $trigger && [lindex $ramp 1] < $start} {
                set quiet [expr {min($quiet, $start - [lindex $ramp 2])}]
            }
        }
        lappend result $quiet
    }
    if {[llength $result] == 0} {
        error "no delay measure"
    }
    return [::tcl::mathfunc::min {*}$result]
}

# Quiet time of a staged trial: from the end of the last preparing ramp
# to the saved state, and on to the first ramp of the trial at OFF
proc stagedquiet {prep deck off {tc 0}} {
    if {![regexp -line {^tran \S+ (\S+)} $prep -> ready]} {
        error "no tran line in the preparing deck"
    }
    set last 0.0
    foreach ramp [ramps $prep] {
        set last [expr {max($last, [lindex $ramp 2])}]
    }
    set first Inf
    foreach ramp [ramps $deck $off $tc] {
        set first [expr {min($first, [lindex $ramp 1])}]
    }
    return [expr {$ready - $last + $first}]
}

# Every deck of a cell at the largest slew, as {name quiet}
proc cellquiet {cellname} {
    set ctx [chartest::context $::scratch {} [list [expr {$::largest * 1e9}]]]
    set cell [alcorn::cell::load $cellname]
    dict set ctx cell $cell
    set tables [alcorn::constraint::tables $cell]
    dict for {name table} $tables {
        dict set ctx grids $name [list [expr {$::largest * 1e9}] [expr {$::largest * 1e9}]]
    }
    set result {}
    set loads {1e-15}

    # delay decks
    if {[dict get $cell group] eq "ff"} {
        lappend result clock [delayquiet [lindex [alcorn::char::clockdeck $ctx $::largest $loads] 0]]
    } else {
        foreach kind [dict keys [alcorn::latch::kinds $cell]] {
            lappend result $kind [delayquiet [alcorn::latch::deck $ctx $kind $::largest $loads]]
        }
    }
    foreach which {clear preset} {
        if {[dict get $cell $which] eq {}} continue
        foreach side [alcorn::char::sides $ctx] {
            set deck [lindex [alcorn::char::cleardeck $ctx $side $::largest $loads $which] 0]
            lappend result "$which [alcorn::char::sidename $side]" [delayquiet $deck]
        }
    }

    # constraint decks, at the relaxed offset and 2 ns to the other side
    dict for {name table} $tables {
        set built [alcorn::constraint::deck $ctx $table $::largest $::largest]
        set relaxed [alcorn::constraint::relaxed $::largest $::largest]
        foreach off [list $relaxed -2e-9] {
            set tc [lindex [alcorn::constraint::timing [dict get $built window] $off] 0]
            lappend result "$name $off" [stagedquiet [dict get $built prep] [dict get $built deck] $off $tc]
        }
    }

    # pulse decks, at the narrowest and widest pulse
    foreach arc [alcorn::cell::arcs $cell min_pulse_width] {
        foreach level [dict get $arc levels] {
            foreach side [alcorn::constraint::pulsesides $ctx $arc] {
                set high [expr {2 * (1e-9 + [alcorn::char::ramp $::largest])}]
                set built [alcorn::constraint::pulsedeck $ctx [dict get $arc pin] $level $::largest $high $side]
                foreach off [list 1e-12 $high] {
                    lappend result "pulse [dict get $arc pin] $level [alcorn::char::sidename $side] $off" \
                        [stagedquiet [dict get $built prep] [dict get $built deck] $off]
                }
            }
        }
    }
    return $result
}

proc short {cellname} {
    set result {}
    foreach {name quiet} [cellquiet $cellname] {
        if {$quiet < $::limit - $::rounding} {
            lappend result $name [format %.4g $quiet]
        }
    }
    return $result
}

# EVERY DECK OF THE SIX CELLS
foreach cellname {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1} {
    test quiet-$cellname "every deck of $cellname keeps 5 ns of quiet time at the largest slews" -body {
        short $cellname
    } -result {}
}

test quiet-count {the decks of sg13g2_sdfbbp_1 include its views, preset and pulses} -body {
    set names [dict keys [cellquiet sg13g2_sdfbbp_1]]
    list [llength [lsearch -all -glob $names "setup_rise_SCE_D0 *"]] [llength [lsearch -all -glob $names "preset *"]] \
        [llength [lsearch -all -glob $names "pulse SET_B *"]] [llength [lsearch -all -glob $names "recovery_rise_SET_B *"]]
} -result {2 4 8 2}

# THE MEASURES THEMSELVES
test delayquiet-1 {an edge 1 ps short of 5 ns is seen, and the nearest ramp counts} -body {
    set deck "VD D 0 PWL(0 0 1e-9 0 1.1e-9 1.5)\nVC C 0 PWL(0 0 0.5e-9 0 0.6e-9 1.5 6.099e-9 1.5 6.2e-9 0)\nmeas tran d_Q_rise_0 trig v(C) val=0.75 fall=1 targ v(Q) val=0.75 rise=1"
    format %.4g [delayquiet $deck]
} -result 4.999e-09

test delayquiet-2 {a deck without a delay measure fails} -body {
    list [catch {delayquiet "VD D 0 PWL(0 0 1e-9 0 1.1e-9 1.5)"} message] $message
} -result {1 {no delay measure}}

test stagedquiet-1 {the saved state and the trial's first edge both count, at the offset given} -body {
    set prep "VD D 0 PWL(0 0 2e-9 0 2.031e-9 1.5)\n.control\ntran 1e-12 6.731e-09 0 5e-11\n.endc"
    set deck "VD D 0 PWL(0 1.5 {tc-off-1e-10} 1.5 {tc-off+1e-10} 0)"
    list [format %.4g [stagedquiet $prep $deck 0 0.4e-9]] [format %.4g [stagedquiet $prep $deck 0.001e-9 0.4e-9]]
} -result {5e-09 4.999e-09}

# The constraint deck builder itself refuses a preparing edge that comes
# too late, which alcorn::constraint::staged tests cover.

foreach name {ramps delayquiet stagedquiet cellquiet short} {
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
