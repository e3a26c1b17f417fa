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

# Quiet time of a staged trial: from the end of the clock's last
# preparing ramp to the saved state, and on to the first ramp of the
# trial at OFF, with the pins whose preparing ramps end after the clock's
proc stagedquiet {prep deck off {tc 0} {clock {}}} {
    if {![regexp -line {^tran \S+ (\S+)} $prep -> ready]} {
        error "no tran line in the preparing deck"
    }
    set last 0.0
    foreach ramp [ramps $prep] {
        if {$clock eq {} || [lindex $ramp 0] eq $clock} {
            set last [expr {max($last, [lindex $ramp 2])}]
        }
    }
    set late {}
    foreach ramp [ramps $prep] {
        if {[lindex $ramp 2] > $last + 1e-15} {
            lappend late [lindex $ramp 0]
        }
    }
    set first Inf
    foreach ramp [ramps $deck $off $tc] {
        set first [expr {min($first, [lindex $ramp 1])}]
    }
    return [list [expr {$ready - $last + $first}] [lsort -unique $late]]
}

# Every deck of a cell at the largest slew, as {name {quiet late}}; the
# delay decks give their quiet time before the measured edge alone
proc cellquiet {cellname} {
    set ctx [chartest::context $::scratch {} [list [expr {$::largest * 1e9}]]]
    set cell [alcorn::cell::load $cellname]
    dict set ctx cell $cell
    set clock [dict get $cell clock]
    set tables [alcorn::constraint::tables $cell]
    dict for {name table} $tables {
        dict set ctx grids $name [list [expr {$::largest * 1e9}] [expr {$::largest * 1e9}]]
    }
    set result {}
    set loads {1e-15}

    # delay decks
    if {[dict get $cell group] eq "ff"} {
        foreach output [dict get $cell outputs] {
            lappend result "clock $output" [list [delayquiet [lindex [alcorn::char::clockdeck $ctx $::largest $loads $output] 0]] {}]
        }
    } else {
        foreach kind [dict keys [alcorn::latch::kinds $cell]] {
            lappend result $kind [list [delayquiet [alcorn::latch::deck $ctx $kind $::largest $loads]] {}]
        }
    }
    foreach which {clear preset} {
        if {[dict get $cell $which] eq {}} continue
        foreach {output edge} [alcorn::char::cleared $cell $which] {
            foreach side [alcorn::char::sides $ctx] {
                set deck [lindex [alcorn::char::cleardeck $ctx $side $::largest $loads $output $which] 0]
                lappend result "$which $output [alcorn::char::sidename $side]" [list [delayquiet $deck] {}]
            }
        }
    }

    # constraint decks, at the relaxed offset and 2 ns to the other side
    dict for {name table} $tables {
        set built [alcorn::constraint::deck $ctx $table $::largest $::largest]
        set relaxed [alcorn::constraint::relaxed $::largest $::largest]
        foreach off [list $relaxed -2e-9] {
            set tc [lindex [alcorn::constraint::timing [dict get $built window] $off] 0]
            lappend result "$name $off" [stagedquiet [dict get $built prep] [dict get $built deck] $off $tc $clock]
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
                        [stagedquiet [dict get $built prep] [dict get $built deck] $off 0 $clock]
                }
            }
        }
    }
    return $result
}

# Delay decks that rest less than 5 ns, and clocked decks whose clock
# edge is not exactly 5 ns before the first trial ramp
proc short {cellname} {
    set result {}
    foreach {name figures} [cellquiet $cellname] {
        lassign $figures quiet late
        set staged [expr {![string match clock* $name] && ![string match clear* $name] && ![string match preset* $name]
            && [string first " " $name] > 0}]
        if {$staged ? abs($quiet - $::limit) > $::rounding : $quiet < $::limit - $::rounding} {
            lappend result $name [format %.4g $quiet]
        }
    }
    return $result
}

# Decks with a preparing edge after the clock's last one, by the pins
# that move there
proc late {cellname} {
    set result {}
    foreach {name figures} [cellquiet $cellname] {
        lassign $figures quiet late
        if {$late ne {} && [lindex $name end] != 1e-12} {
            lappend result [lrange $name 0 end-1] $late
        }
    }
    return $result
}

# EVERY DECK OF THE SIX CELLS
foreach cellname {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1} {
    test quiet-$cellname "every clocked deck of $cellname ends its clock cycle exactly 5 ns before the trial at the largest slews" -body {
        short $cellname
    } -result {}
}

# A pulse of the clock or enable can only show a D that moved after the
# cycle's last edge, and so can a clear pulse with CLK high and D low.
test quiet-late {the decks where an input moves after the clock's last edge, and only those} -body {
    lmap cellname {sg13g2_dfrbp_1 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1} {late $cellname}
} -result {{{pulse CLK low} D {pulse RESET_B low CLK1_D0} D} {{pulse CLK low} D {pulse RESET_B low CLK1_D0} D {pulse SET_B low CLK1_D1} D} {{pulse GATE high} D} {{pulse GATE_N low} D {pulse RESET_B low} D} {{pulse CLK low} GATE}}

# REFUSED DECKS
# The clock's last preparing edge of one deck of each class moved by
# 0.1 ns either way, with the trial left where it was
proc moved {built clock shift} {
    set specs [lmap spec [dict get $built specs] {
        lassign $spec name start edges
        if {$name eq $clock} {
            set index [expr {[llength [lmap edge $edges {
                expr {[string is double -strict [lindex $edge 0]] ? $edge : [continue]}
            }]] - 1}]
            lset edges $index 0 [expr {[lindex $edges $index 0] + $shift}]
        }
        list $name $start $edges
    }]
    return $specs
}

test refused-1 {a deck of each class whose clock edge ends 4.9 ns or 5.1 ns before the first trial ramp is refused} -body {
    set result {}
    foreach {cellname name} {sg13g2_dfrbp_1 setup_rise sg13g2_dfrbp_1 removal_rise sg13g2_dlhq_1 setup_fall
        sg13g2_dlhq_1 hold_fall sg13g2_lgcp_1 setup_rise sg13g2_sdfbbp_1 non_seq_setup_rise sg13g2_dllrq_1 recovery_rise} {
        set ctx [chartest::context $::scratch]
        set cell [alcorn::cell::load $cellname]
        dict set ctx cell $cell
        set table [dict get [alcorn::constraint::tables $cell] $name]
        set built [alcorn::constraint::deck $ctx $table 18.6e-12 18.6e-12]
        foreach shift {0.1e-9 -0.1e-9} {
            set specs [moved $built [dict get $cell clock] $shift]
            lappend result [string map [list "$cellname " ""] [flowerror {alcorn::constraint::staged $ctx "$cellname $name" $specs \
                [dict get $built ready] {} {} 10e-9 off=0 [list clock [dict get $cell clock] iq 0]}]]
        }
    }
    set result
} -result {{setup_rise: the last preparing edge of CLK ends 4.9000 ns before the first trial ramp, not 5 ns} {setup_rise: the last preparing edge of CLK ends 5.1000 ns before the first trial ramp, not 5 ns} {removal_rise: the last preparing edge of CLK ends 4.9000 ns before the first trial ramp, not 5 ns} {removal_rise: the last preparing edge of CLK ends 5.1000 ns before the first trial ramp, not 5 ns} {setup_fall: the last preparing edge of GATE ends 4.9000 ns before the first trial ramp, not 5 ns} {setup_fall: the last preparing edge of GATE ends 5.1000 ns before the first trial ramp, not 5 ns} {hold_fall: the last preparing edge of GATE ends 4.9000 ns before the first trial ramp, not 5 ns} {hold_fall: the last preparing edge of GATE ends 5.1000 ns before the first trial ramp, not 5 ns} {setup_rise: the last preparing edge of CLK ends 4.9000 ns before the first trial ramp, not 5 ns} {setup_rise: the last preparing edge of CLK ends 5.1000 ns before the first trial ramp, not 5 ns} {non_seq_setup_rise: the last preparing edge of CLK ends 4.9000 ns before the first trial ramp, not 5 ns} {non_seq_setup_rise: the last preparing edge of CLK ends 5.1000 ns before the first trial ramp, not 5 ns} {recovery_rise: the last preparing edge of GATE_N ends 4.9000 ns before the first trial ramp, not 5 ns} {recovery_rise: the last preparing edge of GATE_N ends 5.1000 ns before the first trial ramp, not 5 ns}}

test refused-2 {pulse decks of each kind likewise} -body {
    set result {}
    foreach {cellname pin level side} {sg13g2_dfrbp_1 CLK high {} sg13g2_dfrbp_1 CLK low {} sg13g2_dfrbp_1 RESET_B low {CLK 1 D 0}
        sg13g2_dlhq_1 GATE high {} sg13g2_lgcp_1 CLK low {}} {
        set ctx [chartest::context $::scratch]
        set cell [alcorn::cell::load $cellname]
        dict set ctx cell $cell
        set built [alcorn::constraint::pulsedeck $ctx $pin $level 18.6e-12 1e-9 $side]
        foreach shift {-0.1e-9 0.1e-9} {
            set specs [moved $built [dict get $cell clock] $shift]
            lappend result [lindex [split [flowerror {alcorn::constraint::staged $ctx "$pin $level" $specs \
                [dict get $built ready] {} {} 0 off=0 [list clock [dict get $cell clock] iq 0]}] :] 1]
        }
    }
    set result
} -result {{ the last preparing edge of CLK ends 5.1000 ns before the first trial ramp, not 5 ns} { the last preparing edge of CLK ends 4.9000 ns before the first trial ramp, not 5 ns} { the last preparing edge of CLK ends 5.1000 ns before the first trial ramp, not 5 ns} { the last preparing edge of CLK ends 4.9000 ns before the first trial ramp, not 5 ns} { the last preparing edge of CLK ends 5.1000 ns before the first trial ramp, not 5 ns} { the last preparing edge of CLK ends 4.9000 ns before the first trial ramp, not 5 ns} { the last preparing edge of GATE ends 5.1000 ns before the first trial ramp, not 5 ns} { the last preparing edge of GATE ends 4.9000 ns before the first trial ramp, not 5 ns} { the last preparing edge of CLK ends 5.1000 ns before the first trial ramp, not 5 ns} { the last preparing edge of CLK ends 4.9000 ns before the first trial ramp, not 5 ns}}

test refused-3 {another input ending after the clock's last edge is refused, one moving at 3.5 ns is not} -body {
    set ctx [chartest::context $::scratch]
    set fast 18.6e-12
    lmap begin {2.9e-9 3.01e-9 3.5e-9} {
        set specs [list [list CLK 0 [list [list 1e-9 rise $fast] [list 3e-9 fall $fast] [list {9e-9 -} rise $fast]]] \
            [list D 0 [list [list $begin rise $fast]]]]
        flowerror {alcorn::constraint::staged $ctx "toy" $specs 7.731e-9 {} {} 10e-9 off=0 {clock CLK iq 0}}
    }
} -result {{no error} {toy: a preparing edge of D ends at 3.0410 ns, after the last edge of the clock CLK} {no error}}

test quiet-count {the decks of sg13g2_sdfbbp_1 include its views, preset and pulses} -body {
    set names [dict keys [cellquiet sg13g2_sdfbbp_1]]
    list [llength [lsearch -all -glob $names "setup_rise_SCE_D0 *"]] [llength [lsearch -all -glob $names "preset *"]] \
        [llength [lsearch -all -glob $names "pulse SET_B *"]] [llength [lsearch -all -glob $names "recovery_rise_SET_B *"]]
} -result {2 8 8 2}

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
    list [format %.4g [lindex [stagedquiet $prep $deck 0 0.4e-9] 0]] [format %.4g [lindex [stagedquiet $prep $deck 0.001e-9 0.4e-9] 0]]
} -result {5e-09 4.999e-09}

test stagedquiet-2 {the quiet time counts from the clock's last ramp, and a later ramp of another pin is named} -body {
    set prep "VC C 0 PWL(0 0 1e-9 0 1.031e-9 1.5 2e-9 1.5 2.031e-9 0)\nVD D 0 PWL(0 0 2.5e-9 0 2.531e-9 1.5)\n.control\ntran 1e-12 6.731e-09 0 5e-11\n.endc"
    set deck "VC C 0 PWL(0 0 {tc-1e-10} 0 {tc+1e-10} 1.5)"
    set result [stagedquiet $prep $deck 0 0.4e-9 C]
    list [format %.4g [lindex $result 0]] [lindex $result 1]
} -result {5e-09 D}

# The constraint deck builder itself refuses a preparing edge that comes
# too late, which alcorn::constraint::staged tests cover.

foreach name {ramps delayquiet stagedquiet cellquiet short late moved} {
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
