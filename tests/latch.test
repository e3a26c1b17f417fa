source [file join [file dirname [info script]] helpers.tcl]
source [file join $casedir char support.tcl]

set latchdir [file join $casedir latch]
set cell [alcorn::cell::load sg13g2_dlhq_1]
set spice [alcorn::config spice]
set ctx [dict create cell $cell vdd 1.50 temp 25 section mos_tt \
    levels {in 0.5 out 0.5 low 0.2 high 0.8} netlist [file join $latchdir sg13g2_dlhq_1.spice] \
    options [dict get $spice options] maxstep [dict get $spice maxstep] \
    grids {delay {{0.0186} {0.001 0.3}}} fast 18.6e-12 dir $latchdir]
set alcorn::char::swing 0.6

# DESCRIPTION
test cell-1 {the latch's group, storage and inputs} -body {
    list [dict get $cell group] [dict get $cell latch] [alcorn::cell::inputs $cell]
} -result {latch {state IQ inverse IQN enable GATE data_in D} {GATE D}}

set root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-latch-[pid]]
test cell-2 {a group other than ff, latch or clockgate fails} -setup {
    alcorn::writefile [file join $root cells nocell.tcl] "set group mux\n"
    set saved $alcorn::root
    set alcorn::root $root
} -body {
    flowerror {alcorn::cell::load nocell}
} -cleanup {
    set alcorn::root $saved
    file delete -force $root
} -result "[file join $root cells nocell.tcl]: 'group' must be ff, latch or clockgate"

# TABLES
test tables-1 {setup and hold to the closing edge, the hold by bisection on the stored rail} -body {
    dict map {name table} [alcorn::constraint::tables $cell] {
        list [dict get $table type] [dict get $table side] [dict get $table stored] [dict get $table expect] \
            [dict get $table rule] [dict get $table search] [alcorn::constraint::rail $table]
    }
} -result {setup_rise {setup_falling before 0 1 latch_setup secant 0} setup_fall {setup_falling before 1 0 latch_setup secant 0} hold_rise {hold_falling after 0 0 latch_hold bisection 0} hold_fall {hold_falling after 1 1 latch_hold bisection 1}}

test tables-2 {the latch setup's relaxed trial is keyed by the D slew} -body {
    alcorn::constraint::relaxedkey [dict get [alcorn::constraint::tables $cell] setup_rise] 0.5 0.1
} -result {pin 0.5}

# A setup trial's delay starts at D, which moves before the closing edge
# and may come before the clock window: with ramps of 0.1 and 0.2 ns and
# D 0.4 ns early, tc = 0.3 + 0.45 = 0.75 ns and D starts at 0.3 ns.
test window-1 {the judged window opens before the D edge} -body {
    set window {pinramp 0.1e-9 clockramp 0.2e-9 side before trigger D trigedge rise}
    lmap value [alcorn::constraint::timing $window 0.4e-9] {format %.4g $value}
} -result {7.5e-10 2.85e-09 2.99e-10}

test window-2 {without a trigger the window opens one clock ramp before tc} -body {
    set window {pinramp 0.1e-9 clockramp 0.2e-9 side before}
    lmap value [alcorn::constraint::timing $window 0.4e-9] {format %.4g $value}
} -result {7.5e-10 2.85e-09 5.5e-10}

test window-3 {the setup trial's delay runs from D's own edge} -body {
    set window {pinramp 0.1e-9 clockramp 0.2e-9 side before clock GATE output Q in 0.75 half 0.75 trigger D trigedge fall}
    lsearch -inline [alcorn::constraint::commands $window 0.4e-9 1e-11] {meas tran delay*}
} -result {meas tran delay trig v(D) val=0.75 td=2.99e-10 fall=1 targ v(Q) val=0.75 td=2.99e-10 cross=1}

# POWER STATES
test quiet-1 {the enable moves nothing while D equals the stored value} -body {
    alcorn::power::quiet $cell GATE
} -result {{D 0 IQ 0} {D 1 IQ 1}}

test quiet-2 {D moves nothing while the latch is closed} -body {
    alcorn::power::quiet $cell D
} -result {{GATE 0 IQ 0} {GATE 0 IQ 1}}

test prepare-1 {a closed latch storing 1 with D low: close, then D falls} -body {
    alcorn::power::prepare $ctx {GATE 0 D 0 IQ 1}
} -result {GATE {1 {{0.5e-9 fall 18.6e-12}}} D {1 {{1e-9 fall 18.6e-12}}}}

test prepare-2 {an open latch keeps its edges to none} -body {
    alcorn::power::prepare $ctx {GATE 1 D 1 IQ 1}
} -result {GATE {1 {}} D {1 {}}}

test prepare-3 {an open latch cannot hold a value other than D} -body {
    flowerror {alcorn::power::prepare $ctx {GATE 1 D 0 IQ 1}}
} -result {sg13g2_dlhq_1: state GATE1_D0_IQ1 cannot be held, as the open latch passes D}

# DELAY DECKS
# The enable deck moves D only while the latch is closed.
test events-1 {D changes between a closing and the next opening edge} -body {
    lassign [alcorn::latch::enableevents $ctx 0.5e-9] sources events stop
    lassign $events first second
    set r [expr {0.5e-9 / 0.6}]
    list [lrange $first 0 3] [lrange $second 0 3] [regexp -all {PWL} [join $sources]] \
        [expr {[lindex $second 4] - ([lindex $first 5] + $r) > 1e-9}]
} -result {{GATE rise 1 rise} {GATE rise 2 fall} 2 1}

test events-2 {the data deck keeps the latch open} -body {
    lassign [alcorn::latch::dataevents $ctx 18.6e-12] sources events stop
    list [lindex $sources 0] [lmap event $events {lrange $event 0 3}]
} -result {{VGATE GATE 0 PWL(0 1.5)} {{D rise 1 rise} {D fall 1 fall}}}

# ENERGY
# From the recorded data deck at 300 fF (data/s0/out.txt): the rising Q
# event integrates -4.72003e-13 C from 0.5 to 5.531 ns with a static
# current of -4.455069e-08 A, so -1.5 * (-4.72003e-13 + 4.455069e-08 *
# 5.031e-9) less the load's 300 fF * 1.5 V * 1.5 V is 0.03267 pJ. The
# falling event (-2.84082e-14 C, -1.092753e-08 A, 5.031 ns) charges no
# load: 0.04253 pJ.
test energy-1 {the rising output's load charge is left out, the falling one has none} -body {
    set tables [alcorn::latch::results $ctx data]
    list [format %.4g [lindex [dict get $tables e_Q_rise] 0 1]] [format %.4g [lindex [dict get $tables e_Q_fall] 0 1]] \
        [format %.4g [lindex [dict get $tables d_Q_rise] 0 0]] [format %.4g [lindex [dict get $tables d_Q_fall] 0 0]]
} -result {0.03267 0.04253 0.146 0.1261}

# TRIALS
# Recorded by record.tcl at the fastest slews: setup_rise at its relaxed
# offset, 0.12 ns and 0.04 ns; hold_rise at 1 ns, 0 and -0.15 ns. The
# setup boundary lies between 0.04 and 0.12 ns, far from the relaxed
# 0.637 ns, because the reference is D to Q.
proc trials {name} {
    set channel [open [file join $::latchdir $name.out]]
    set text [read $channel]
    close $channel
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

test trial-1 {latch setup: the relaxed trial gives D to Q, 0.12 ns passes, 0.04 ns fails} -body {
    lassign [trials setup_rise] relaxed near far
    set params [dict create vdd 1.5 expect 1 relaxed [dict get $relaxed delay]]
    list [format %.4g [dict get $relaxed delay]] \
        [lmap figures [list $relaxed $near $far] {alcorn::outcome::judge $figures latch_setup $params}]
} -result {1.46e-10 {pass pass fail}}

test trial-2 {latch hold: Q keeps 0 with D rising 1 ns and 0 after closing, not 0.15 ns before} -body {
    lmap figures [trials hold_rise] {alcorn::outcome::judge $figures latch_hold {vdd 1.5 rail 0}}
} -result {pass pass fail}

# OPENSTA
# OpenSTA prints a latch's setup time among its time-borrowing lines.
test checks-1 {a latch's setup and hold as OpenSTA reads them} -body {
    set tables [alcorn::constraint::tables $cell]
    set path [file join $casedir verify latch-checks.out]
    set values [alcorn::verify::parsechecks [alcorn::readfile $path] $path $tables]
    list [dict get $values setup_rise {0.0186 0.0186}] [dict get $values setup_fall {0.5 1.0}] \
        [dict get $values hold_rise {0.0186 0.0186}] [dict get $values hold_fall {0.5 1.0}]
} -result {0.080547 -0.034253 -0.076016 0.041733}

# LIBERTY
# Hand-written tables whose first entries name them, as in liberty.test
proc square {first} {
    list [list $first [expr {$first + 0.001}]] [list [expr {$first + 0.002}] [expr {$first + 0.003}]]
}

proc latchresults {} {
    set slews {0.0186 0.5}
    set grids [dict create delay [list $slews {0.001 0.3}] passive [list $slews]]
    foreach {kind first} {enable 0.6 data 0.7} {
        set k 0
        foreach name {d_Q_rise d_Q_fall t_Q_rise t_Q_fall e_Q_rise e_Q_fall} {
            dict set $kind $name [square [expr {$first + 0.01 * [incr k]}]]
        }
    }
    foreach {name first} {setup_rise 0.11 setup_fall 0.12 hold_rise 0.21 hold_fall 0.22} {
        dict set grids $name [list $slews $slews]
        dict set constraint $name [square $first]
    }
    foreach pin [lrange [alcorn::cell::inputs $::cell] 0 1] {
        foreach state [alcorn::power::quiet $::cell $pin] {
            dict set passive $pin energy $state {rise {0.0301 0.031} fall {0.0302 0.031}}
        }
        dict set passive $pin capacitance {rise 0.003 fall 0.0031}
    }
    set leakage {}
    foreach state [dict get $::cell states] {
        lappend leakage $state 1000.0
    }
    dict create cell sg13g2_dlhq_1 corner typ_1p50V_25C vdd 1.50 temp 25 grids $grids sides {} \
        enable $enable data $data constraint $constraint pulse [dict create GATE_high [list $slews {0.51 0.6}]] \
        passive $passive leakage $leakage
}

set written [alcorn::liberty::cell [latchresults] [alcorn::liberty::scales [alcorn::corners::spec typ_1p50V_25C]]]

test liberty-1 {a latch group with its enable and data} -body {
    regexp -inline {latch \(IQ, IQN\) \{[^\}]*\}} $written
} -result {{latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }}}

# Timing groups on Q: related pin, type, whether a when is written, first
# delay entry
test liberty-2 {D to Q is combinational, GATE to Q a rising edge without a condition, each from its own tables} -body {
    set q [string range $written [string first "pin (Q)" $written] end]
    lmap {whole body} [regexp -all -inline {timing \(\) \{(.*?)\n      \}} $q] {
        regexp {related_pin : "(\w+)"} $body -> related
        regexp {timing_type : (\w+)} $body -> type
        regexp {cell_rise \(\w+\) \{\s*values \("([0-9.]+)} $body -> first
        list $related $type [regexp {when} $body] $first
    }
} -result {{D combinational 0 0.71} {GATE rising_edge 0 0.61}}

test liberty-3 {Q's internal power related to GATE from the enable tables and to D from the data tables} -body {
    set q [string range $written [string first "pin (Q)" $written] end]
    lmap {whole related first} [regexp -all -inline {related_pin : "(\w+)";\s*rise_power \(\w+\) \{\s*values \("([0-9.]+)} $q] {
        list $related $first
    }
} -result {{GATE 0.65} {D 0.75}}

test liberty-4 {setup and hold of D to the falling enable} -body {
    set d [string range $written [string first "pin (D)" $written] [string first "pin (Q)" $written]]
    regexp -all -inline {timing_type : \w+} $d
} -result {{timing_type : setup_falling} {timing_type : hold_falling}}

# A LATCH WITH A CLEAR
# sg13g2_dllrq_1 opens on GATE_N falling and closes on it rising.
set reset [alcorn::cell::load sg13g2_dllrq_1]
set resetctx [dict replace $ctx cell $reset netlist [file join $latchdir sg13g2_dllrq_1.spice]]

test reset-1 {the enable's open level and closing edge} -body {
    list [dict get $reset opening] [alcorn::latch::openlevel $reset] [alcorn::latch::closing $reset] \
        [alcorn::latch::openlevel $cell] [alcorn::latch::closing $cell]
} -result {fall 0 rise 1 fall}

test reset-2 {setup and hold to GATE_N rising, recovery and removal of RESET_B} -body {
    dict map {name table} [alcorn::constraint::tables $reset] {
        list [dict get $table pin] [dict get $table type] [dict get $table side] [dict get $table stored] \
            [dict get $table expect] [dict get $table rule] [alcorn::constraint::rail $table]
    }
} -result {setup_rise {D setup_rising before 0 1 latch_setup 0} setup_fall {D setup_rising before 1 0 latch_setup 0} hold_rise {D hold_rising after 0 0 latch_hold 0} hold_fall {D hold_rising after 1 1 latch_hold 1} recovery_rise {RESET_B recovery_rising before 0 1 latch_setup 0} removal_rise {RESET_B removal_rising after 0 0 latch_hold 0}}

test reset-3 {the clear's side states leave out an open latch with D low} -body {
    alcorn::char::sides $resetctx
} -result {{GATE_N 0 D 1} {GATE_N 1 D 0} {GATE_N 1 D 1}}

test reset-4 {the enable deck opens on GATE_N falling with RESET_B held high} -body {
    lassign [alcorn::latch::enableevents $resetctx 18.6e-12] sources events
    list [lrange [split [lindex $sources 0] " ()"] 4 9] [lindex $sources 2] [lmap event $events {lrange $event 0 3}]
} -result {{0 0.0 3e-10 0.0 3.31e-10 1.5} {VRESET_B RESET_B 0 PWL(0 1.5)} {{GATE_N fall 1 rise} {GATE_N fall 2 fall}}}

test reset-4a {the release deck holds the latch open with D high and raises RESET_B at 0.5 ns, Q rising} -body {
    lassign [alcorn::latch::releaseevents $resetctx 18.6e-12] sources events stop
    list $sources $events [format %.6g $stop] [alcorn::latch::kinds $reset] [alcorn::latch::edges $resetctx release] \
        [alcorn::latch::releasewhen $reset] [alcorn::latch::kinds $cell]
} -result {{{VGATE_N GATE_N 0 PWL(0 0.0)} {VD D 0 PWL(0 1.5)} {VRESET_B RESET_B 0 PWL(0 0.0 5e-10 0.0 5.31e-10 1.5)}} {{RESET_B rise 1 rise 0.5e-9 5.531e-9}} 5.531e-09 {enable GATE_N data D release RESET_B} rise {D&!GATE_N {D == 1'b1 && GATE_N == 1'b0}} {enable GATE data D}}

test reset-5 {a clear trial clears the stored 1 in its cycle, a D trial writes D over the other value with RESET_B high} -body {
    set tables [alcorn::constraint::tables $reset]
    lmap name {setup_rise recovery_rise} {
        set deck [dict get [alcorn::constraint::deck $resetctx [dict get $tables $name] 18.6e-12 18.6e-12] prep]
        lsearch -all -inline -glob [split $deck \n] {V[DR]* PWL*}
    }
} -result {{{VD D 0 PWL(0 1.5 2e-09 1.5 2.031e-09 0.0)} {VRESET_B RESET_B 0 PWL(0 1.5)}} {{VD D 0 PWL(0 1.5)} {VRESET_B RESET_B 0 PWL(0 1.5 2e-09 1.5 2.031e-09 0.0)}}}

test reset-6 {the quiet states of each pin, the clear held high for the others} -body {
    lmap pin {GATE_N D RESET_B} {alcorn::power::quiet $reset $pin}
} -result {{{D 0 RESET_B 1 IQ 0} {D 1 RESET_B 1 IQ 1}} {{GATE_N 1 RESET_B 1 IQ 0} {GATE_N 1 RESET_B 1 IQ 1}} {{GATE_N 1 IQ 0}}}

test reset-7 {a state with the clear low: D at its level, the clear falling at 1.5 ns} -body {
    alcorn::power::prepare $resetctx {GATE_N 0 D 1 RESET_B 0 IQ 0}
} -result {GATE_N {0 {}} D {1 {}} RESET_B {1 {{1.5e-9 fall 18.6e-12}}}}

test reset-8 {the clear cannot leave a 1 stored} -body {
    flowerror {alcorn::power::prepare $resetctx {GATE_N 1 D 1 RESET_B 0 IQ 1}}
} -result {sg13g2_dllrq_1: state GATE_N1_D1_RESET_B0_IQ1 cannot be held, as the clear forces 0}

# From the recorded clear deck at 300 fF (clear/Q/GATE_N1_D1/s0/out.txt):
# -2.29272e-14 C from 2 to 7.031 ns with a static current of -2.97788e-9 A
# gives -1.5 * (-2.29272e-14 + 2.97788e-9 * 5.031e-9) = 0.03437 pJ. The
# lone output falls, so no load charge is left out and it books the
# whole event.
test reset-9 {the clear event's energy, whole and with no load charge} -body {
    set tables [alcorn::char::clearresults $resetctx {Q {{GATE_N 1 D 1}}}]
    list [format %.4g [lindex [dict get $tables e_Q_fall] 0 1]] [format %.4g [lindex [dict get $tables d_Q_fall] 0 0]] \
        [lsort [dict keys $tables]]
} -result {0.03437 0.05174 {d_Q_fall e_Q_fall t_Q_fall}}

test reset-10 {Liberty: GATE_N to Q a falling edge, RESET_B to Q a clear and, released in the open latch, a preset, with the energies of both} -body {
    set saved $cell
    set cell $reset
    set result [latchresults]
    set cell $saved
    dict set result cell sg13g2_dllrq_1
    dict set result clear [dict create d_Q_fall [square 0.81] t_Q_fall [square 0.91] e_Q_fall [square 0.0201]]
    dict set result release [dict create d_Q_rise [square 0.85] t_Q_rise [square 0.95] e_Q_rise [square 0.0205]]
    foreach name {recovery_rise removal_rise} first {0.31 0.41} {
        dict set result grids $name [dict get $result grids setup_rise]
        dict set result constraint $name [square $first]
    }
    dict set result passive RESET_B [dict create energy [dict create {GATE_N 1 IQ 0} {rise {0.0301 0.031} fall {0.0302 0.031}}] \
        capacitance {rise 0.003 fall 0.0031}]
    dict set result pulse [dict create GATE_N_low {{0.0186 2.5074} {0.12 0.5}} RESET_B_low {{0.0186 2.5074} {0.14 0.6}}]
    set text [alcorn::liberty::cell $result [alcorn::liberty::scales [alcorn::corners::spec typ_1p50V_25C]]]
    set q [string range $text [string first "pin (Q)" $text] end]
    set arcs [lmap {whole body} [regexp -all -inline {timing \(\) \{(.*?)\n      \}} $q] {
        regexp {related_pin : "(\w+)"} $body -> related
        regexp {timing_type : (\w+)} $body -> type
        regexp {cell_(?:rise|fall) \(\w+\) \{\s*values \("([0-9.]+)} $body -> first
        list $related $type $first
    }]
    regexp {related_pin : "RESET_B";\s*rise_power \(\w+\) \{\s*values \("([0-9.]+)[^\}]*\}\s*fall_power \(\w+\) \{\s*values \("([0-9.]+)} $q -> released energy
    list [regexp -inline {clear : "!RESET_B";} $text] $arcs $energy $released [regexp -inline {when : "D&!GATE_N";\s*sdf_cond : "D == 1'b1 && GATE_N == 1'b0";} $q]
} -result {{{clear : "!RESET_B";}} {{D combinational 0.71} {GATE_N falling_edge 0.61} {RESET_B clear 0.81} {RESET_B preset 0.85}} 0.0201 0.0205 {{when : "D&!GATE_N";
        sdf_cond : "D == 1'b1 && GATE_N == 1'b0";}}}

# PULSE WIDTHS
# Each pulse deck, read through a plain latch (open at the enable's open
# level, Q follows D, a low RESET_B forces 0): the value stored at READY,
# the enable's level and D there, and the edge the delay starts from.
proc pulsestory {ctx pin level} {
    set cell [dict get $ctx cell]
    set built [alcorn::constraint::pulsedeck $ctx $pin $level 18.6e-12 1e-9]
    set prep [dict get $built prep]
    set ready [chartest::ready $prep]
    set enable [chartest::points $prep [dict get $cell clock]]
    set data [chartest::points $prep D]
    set clear [expr {[dict get $cell clear] eq {} ? {0 1.5} : [chartest::points $prep RESET_B]}]
    set open [alcorn::latch::openlevel $cell]
    set q 0
    for {set t 0.0} {$t <= $ready} {set t [expr {$t + 1e-12}]} {
        if {[chartest::at $clear $t] < 0.75} {
            set q 0
        } elseif {([chartest::at $enable $t] > 0.75) == $open} {
            set q [expr {[chartest::at $data $t] > 0.75}]
        }
    }
    set trigger [lindex [regexp -inline {trig v\(\w+\) val=\S+ td=\S+ (\w+)=1} [dict get $built measures]] 1]
    list $q [expr {[chartest::at $enable $ready] > 0.75}] [expr {[chartest::at $data $ready] > 0.75}] $trigger [dict get $built rule]
}

test pulse-1 {a high GATE pulse of sg13g2_dlhq_1 starts closed with 0 stored and D high, from its rise} -body {
    pulsestory $ctx GATE high
} -result {0 0 1 rise flipflop}

test pulse-2 {a low GATE_N pulse of sg13g2_dllrq_1 starts closed with 0 stored and D high, from its fall} -body {
    pulsestory $resetctx GATE_N low
} -result {0 1 1 fall flipflop}

test pulse-3 {a low RESET_B pulse of sg13g2_dllrq_1 starts closed with 1 stored, judged on the rail} -body {
    pulsestory $resetctx RESET_B low
} -result {1 1 0 {} removal}

rename pulsestory {}
chartest::cleanup
rename trials {}
rename square {}
rename latchresults {}
unset written
unset -nocomplain latchdir cell spice ctx root reset resetctx
cleanupTests
