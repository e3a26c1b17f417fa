namespace eval alcorn::constraint {
    variable lead 0.3e-9     ;# s, from the saved state to the first trial edge
    variable rest 2e-9       ;# s, after the last trial edge
    variable half 32e-12     ;# s, half width of a predicted bracket
    variable reach 960e-12   ;# s, how far four doublings of a 64 ps bracket move an end
    variable away 1e-9       ;# s, the clock leaves its trial level and stores the value
    variable moved 2e-9      ;# s, the other inputs take their trial levels
    variable back 3e-9       ;# s, the clock returns, the last preparing edge
    variable late 3.5e-9     ;# s, an input that the clock's return would store moves
    variable steps 13        ;# rest steps from the clocked boundary, 0.5 ps doubling to 2 ns
}

# TABLES
# Per constraint table: the constrained pin and edge, whether its edge
# comes before (setup, recovery) or after (hold, removal) the clock, the
# stored value before the trial, and the pass rule and search of its arc
# in the cell description.
proc alcorn::constraint::tables {cell} {
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set result {}
    # A latch closes on the edge opposite its opening one and already
    # shows the value it stores, so its hold keeps that value. Its clear
    # released before closing lets D through, released after it leaves 0.
    set closed [expr {[dict get $cell opening] eq "rise" ? "falling" : "rising"}]
    # A clock gate's GATE decides whether GCLK pulses: a pulse after GATE
    # rose in time or fell too late, none after it fell in time or rose
    # too late.
    set list [expr {[dict get $cell group] eq "clockgate" ? [list \
        setup_rise    $data  rise before 0 1 setup_rising \
        setup_fall    $data  fall before 1 0 setup_rising \
        hold_rise     $data  rise after  0 0 hold_rising \
        hold_fall     $data  fall after  1 1 hold_rising] : [dict get $cell group] eq "latch" ? [list \
        setup_rise    $data  rise before 0 1 setup_$closed \
        setup_fall    $data  fall before 1 0 setup_$closed \
        hold_rise     $data  rise after  0 0 hold_$closed \
        hold_fall     $data  fall after  1 1 hold_$closed \
        {*}[expr {$clear eq {} ? {} : [list \
        recovery_rise $clear rise before 0 1 recovery_$closed \
        removal_rise  $clear rise after  0 0 removal_$closed]}]] : [list \
        setup_rise    $data  rise before 0 1 setup_rising \
        setup_fall    $data  fall before 1 0 setup_rising \
        hold_rise     $data  rise after  1 0 hold_rising \
        hold_fall     $data  fall after  0 1 hold_rising \
        recovery_rise $clear rise before 0 1 recovery_rising \
        removal_rise  $clear rise after  0 0 removal_rising]}]
    set views {}
    if {[dict get $cell group] eq "ff"} {
        # A view's pin moves the mux as D would, or the other way round
        # where it is inverted. A preset stores 1, and its recovery lets
        # a low D through.
        dict for {view spec} [dict get $cell views] {
            set inverted [expr {[dict exists $spec inverted] && [dict get $spec inverted]}]
            foreach {family edge side stored expect type} {
                setup_rise rise before 0 1 setup_rising
                setup_fall fall before 1 0 setup_rising
                hold_rise  rise after  1 0 hold_rising
                hold_fall  fall after  0 1 hold_rising
            } {
                if {$inverted} {
                    lassign [list [expr {!$stored}] [expr {!$expect}]] stored expect
                }
                lappend list ${family}_$view [dict get $spec pin] $edge $side $stored $expect $type
                dict set views ${family}_$view [dict create family $family \
                    held [expr {[dict exists $spec held] ? [dict get $spec held] : {}}] inverted $inverted]
            }
        }
        set preset [dict get $cell preset]
        if {$preset ne {}} {
            lappend list recovery_rise_$preset $preset rise before 1 0 recovery_rising \
                removal_rise_$preset $preset rise after 1 1 removal_rising
            foreach family {recovery_rise removal_rise} {
                dict set views ${family}_$preset [dict create family $family rail 1]
            }
            # Both asserted hold Q at 1. The preset released well before
            # the clear lets the clear pull Q to 0; released after it,
            # Q stays 1. The clear's edge stands where the clock's would.
            if {[alcorn::cell::arcs $cell non_seq_setup_rising] ne {}} {
                lappend list non_seq_setup_rise $preset rise before 1 0 non_seq_setup_rising \
                    non_seq_hold_rise $preset rise after 1 1 non_seq_hold_rising
                dict set views non_seq_setup_rise [dict create family recovery_rise related $clear]
                dict set views non_seq_hold_rise [dict create family removal_rise related $clear rail 1]
            }
        }
    }
    foreach {name pin edge side stored expect type} $list {
        set arc [lindex [lmap arc [alcorn::cell::arcs $cell $type] {
            expr {[dict get $arc pin] eq $pin ? $arc : [continue]}
        }] 0]
        if {$arc eq {} || ![dict exists $arc rule]} {
            alcorn::fail "[dict get $cell name]: the $type arc of $pin has no pass rule"
        }
        set search [expr {[dict exists $arc search] ? [dict get $arc search] : "secant"}]
        if {$search ni {secant bisection}} {
            alcorn::fail "[dict get $cell name]: the $type arc of $pin has search '$search', not secant or bisection"
        }
        dict set result $name [dict create pin $pin edge $edge side $side stored $stored expect $expect \
            rule [dict get $arc rule] search $search type $type family $name held {} inverted 0]
        if {[dict exists $views $name]} {
            dict set result $name [dict merge [dict get $result $name] [dict get $views $name]]
        }
        dict set result $name histories [histories $cell [dict get $result $name]]
    }
    return $result
}

# The histories of a table, the searched one first. A flip-flop's clear
# or preset may also be asserted while the clock is stopped, with no
# clock edge before its release. That history gives the latest removal,
# so removal searches it and steps the other two out from its boundary.
proc alcorn::constraint::histories {cell table} {
    if {[dict get $cell group] ne "ff" || [dict exists $table related]
            || [dict get $table pin] ni [list [dict get $cell clear] [dict get $cell preset]]} {
        return {clocked rest}
    }
    switch -- [dict get $table type] {
        recovery_rising {return {clocked rest asserted}}
        removal_rising {return {asserted clocked rest}}
        default {return {clocked rest}}
    }
}

# The rail a rail-judged trial must keep: a latch holds the value it
# stored, a removal trial the cleared 0 or the preset 1
proc alcorn::constraint::rail {table} {
    if {[dict exists $table rail]} {
        return [dict get $table rail]
    }
    return [expr {[dict get $table rule] eq "latch_hold" ? [dict get $table expect] : 0}]
}

# Whether a class's passing trial shows an output edge that it is judged
# by: the clock gate only where it asks for a pulse
proc alcorn::constraint::referenced {rule expect} {
    switch -- $rule {
        removal - latch_hold {return 0}
        clockgate {return $expect}
        default {return 1}
    }
}

# The reference a judged trial needs from its relaxed trial: the delay,
# or for the clock gate the pulse's delay and width
proc alcorn::constraint::reference {rule figures} {
    if {$rule eq "clockgate"} {
        return [dict create delay [dict get $figures delay] width [dict get $figures width]]
    }
    return [dict get $figures delay]
}

# The offset at which a constraint is surely met
proc alcorn::constraint::relaxed {pinslew clockslew} {
    return [expr {0.6e-9 + ([alcorn::char::ramp $pinslew] + [alcorn::char::ramp $clockslew]) / 2}]
}

# The relaxed trial is shared by the entries whose reference delay starts
# at the same pin and slew: the clock slew (a column) for the flip-flop
# and clock-gate classes, the data slew (a row) for latch setup, whose
# reference is D to Q. Classes judged on the output's rail have none.
proc alcorn::constraint::relaxedkey {table pinslew clockslew} {
    switch -- [dict get $table rule] {
        flipflop - setup - hold - recovery {return [list clock $clockslew]}
        clockgate {return [expr {[dict get $table expect] ? [list clock $clockslew] : {}}]}
        latch_setup {return [list pin $pinslew]}
        removal - latch_hold {return {}}
        default {alcorn::fail "no relaxed trial is known for rule [dict get $table rule]"}
    }
}

# DECKS
# Every trial starts from the state that the preparing edges leave at
# READY: prep.sp runs them once and writes the node voltages with
# wrnodev, and the trial deck holds them as .ic, its times shifted by
# READY. The preparing edges cost about half of a trial's time points.
# The .ic values go through an operating point rather than uic, because
# uic leaves the models' own internal nodes at zero and Q jumps by 0.3 V
# in the first picoseconds.
proc alcorn::constraint::staged {ctx title specs ready loads measures stop params {history {}} {hold {}}} {
    variable lead
    set vdd [dict get $ctx vdd]
    if {$history ne {}} {
        clocked $title $specs [dict get $history clock] $ready
    }
    set prep {}
    set trial {}
    set levels {}
    foreach spec $specs {
        lassign $spec name start edges
        set early {}
        set late {}
        set level $start
        foreach edge $edges {
            lassign $edge begin dir slew
            if {[llength $begin] == 1 && [string is double -strict $begin] && $begin < $ready} {
                # the trials start LEAD after READY
                if {$history eq {} && [alcorn::char::rested [list $edge]] > $ready + $lead * (1 + 1e-6)} {
                    alcorn::fail "$title: a preparing edge of $name leaves less than [format %g [expr {1e9 * $alcorn::char::quiet}]] ns of quiet time before the trials"
                }
                lappend early $edge
                set level [expr {$dir eq "rise"}]
            } else {
                lappend late [list [shifted $begin $ready] $dir $slew]
            }
        }
        lappend prep [alcorn::char::pwl $name $name $start $early $vdd]
        lappend trial [alcorn::char::pwl $name $name $level $late $vdd]
        dict set levels $name $level
    }
    set control [list [format "tran 1e-12 %.6g 0 %g" $ready [dict get $ctx maxstep]] "wrnodev prep.ic"]
    lappend control {*}[alcorn::char::settle $ready]
    set result [dict create \
        prep [alcorn::char::deck $ctx "$title, preparing edges" [concat $hold $prep] $loads $control] \
        deck [alcorn::char::deck $ctx $title [linsert $trial 0 ".include prep.ic"] $loads {} $params] \
        stop [expr {$stop - $ready}] \
        measures [lmap line $measures {shiftline $line $ready}] \
        levels $levels]

    # The rest history starts the same trial from the operating point
    # with every input at its level there, the closed latches held at the
    # stored value while it is found.
    if {$history ne {}} {
        set level [dict get $levels [dict get $history clock]]
        set iq [dict get $history iq]
        set held [alcorn::cell::reststate $ctx $level $iq]
        dict set result rest [alcorn::char::deck $ctx "$title, from rest" [concat $held $trial] $loads {} $params]
        dict set result start [alcorn::cell::rails [dict get $ctx cell] $level $iq]
    }
    return $result
}

# The clocked history: the last preparing edge of the clock or enable
# ends exactly the quiet time before the first trial ramp, LEAD after
# READY. An input that the clock's edge back would store moves after it.
proc alcorn::constraint::clocked {title specs clock ready} {
    variable lead
    variable late
    set index [lsearch -index 0 $specs $clock]
    if {$index < 0} {
        alcorn::fail "$title: no source of the clock $clock"
    }
    set edges [lmap edge [lindex $specs $index 2] {
        expr {[llength [lindex $edge 0]] == 1 && [string is double -strict [lindex $edge 0]] && [lindex $edge 0] < $ready ? $edge : [continue]}
    }]
    if {$edges eq {}} {
        alcorn::fail "$title: the clock $clock has no preparing edge"
    }
    lassign [lindex $edges end] begin dir slew
    set end [expr {$begin + [alcorn::char::ramp $slew]}]
    set quiet [expr {$ready + $lead - $end}]
    if {abs($quiet - $alcorn::char::quiet) > 1e-14} {
        alcorn::fail [format "%s: the last preparing edge of %s ends %.4f ns before the first trial ramp, not %g ns" \
            $title $clock [expr {$quiet * 1e9}] [expr {$alcorn::char::quiet * 1e9}]]
    }
    foreach spec $specs {
        lassign $spec name start edges
        if {$name eq $clock} continue
        foreach edge $edges {
            lassign $edge begin dir slew
            if {[llength $begin] != 1 || ![string is double -strict $begin] || $begin >= $ready} continue
            set stop [expr {$begin + [alcorn::char::ramp $slew]}]
            if {$stop > $end + 1e-15 && abs($begin - $late) > 1e-15} {
                alcorn::fail [format "%s: a preparing edge of %s ends at %.4f ns, after the last edge of the clock %s" \
                    $title $name [expr {$stop * 1e9}] $clock]
            }
        }
    }
}

# CLOCK CYCLE
# The clock leaves the level it has at the trial and comes back, so the
# stored value is clocked in and the edge back is the last preparing edge.
proc alcorn::constraint::cycle {level fast} {
    variable away
    variable back
    set dirs [expr {$level ? {fall rise} : {rise fall}}]
    return [list [list $away [lindex $dirs 0] $fast] [list $back [lindex $dirs 1] $fast]]
}

# The saved state of SPECS: the end of their preparing edges, which are
# those at a plain time, and the quiet time, less LEAD. With CLOCK, the
# end of the clock's preparing edges alone.
proc alcorn::constraint::ready {specs {clock {}}} {
    variable lead
    set edges {}
    foreach spec $specs {
        if {$clock ne {} && [lindex $spec 0] ne $clock} continue
        foreach edge [lindex $spec 2] {
            set begin [lindex $edge 0]
            if {[llength $begin] == 1 && [string is double -strict $begin]} {
                lappend edges $edge
            }
        }
    }
    return [expr {[alcorn::char::rested $edges] - $lead}]
}

# A begin time less READY: a number, or {BASE SIGN} for BASE-off or
# BASE+off. Any other text is already in the trial's own time.
proc alcorn::constraint::shifted {begin ready} {
    if {[llength $begin] == 2} {
        lassign $begin base sign
        return [format "%.6g%soff" [expr {$base - $ready}] $sign]
    }
    if {![string is double -strict $begin]} {
        return $begin
    }
    return [expr {$begin - $ready}]
}

# Times in at=, from=, to= and td= of a measure, less READY
proc alcorn::constraint::shiftline {line ready} {
    set words {}
    foreach word $line {
        if {[regexp {^(at|from|to|td)=(.+)$} $word -> key value]} {
            set word [format "%s=%.6g" $key [expr {$value - $ready}]]
        }
        lappend words $word
    }
    return [join $words]
}

# The trial deck places the clock edge centred at tc and the constrained
# edge at tc-off (before) or tc+off (after). Both are parameters, so each
# trial starts its edges LEAD after the saved state and stops REST after
# the last one, whatever the offset.
proc alcorn::constraint::deck {ctx table pinslew clockslew} {
    variable moved
    set cell [dict get $ctx cell]
    set fast [dict get $ctx fast]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set cycled $clock
    dict with table {}
    set rp [alcorn::char::ramp $pinslew]
    set rc [alcorn::char::ramp $clockslew]
    set sign [expr {$side eq "before" ? "-" : "+"}]
    set moving [list [format "tc%soff-%.6g" $sign [expr {$rp / 2}]] $edge $pinslew]
    set clocking [list [format "tc-%.6g" [expr {$rc / 2}]] rise $clockslew]
    set release [list [list 0.1e-9 rise $fast]]

    # A clock gate's CLK rises at tc and falls 1 ns after its ramp, with
    # GATE moving to either side of the rising edge. A latch closes at tc.
    # Before the trial every cell runs a cycle of its own clock or
    # enable, whose edge back to the trial's level is the last preparing
    # edge.
    set extra {}
    switch -- [expr {[info exists related] ? "nonseq" : [dict get $cell group]}] {
        clockgate {
            set high 1e-9
            set clockedges [concat [cycle 0 $fast] [list $clocking \
                [list [format "tc+%.6g" [expr {$rc / 2 + $high}]] fall $clockslew]]]
            set specs [list [list $clock 0 $clockedges] [list $data $stored [list $moving]]]
            set iq $stored
            set extra [list high $high]
        }
        latch {
            set open [alcorn::latch::openlevel $cell]
            set clockedges [concat [cycle $open $fast] \
                [list [list [format "tc-%.6g" [expr {$rc / 2}]] [alcorn::latch::closing $cell] $clockslew]]]
            # The latch starts open on the other value and closes on it.
            # D moves while it is closed, so the opening writes the stored
            # value over the other one. The clear likewise clears a 1
            # while the latch is closed and is held through the opening.
            if {$pin eq $data} {
                set written [list $moved [expr {$stored ? "rise" : "fall"}] $fast]
                set specs [list [list $clock $open $clockedges] [list $data [expr {!$stored}] [list $written $moving]]]
                if {$clear ne {}} {
                    lappend specs [list $clear 1 {}]
                }
                set iq $stored
            } else {
                set specs [list [list $clock $open $clockedges] [list $data 1 {}] \
                    [list $clear 1 [list [list $moved fall $fast] $moving]]]
                set iq 0
            }
            if {$rule eq "latch_setup"} {
                set extra [list trigger $pin trigedge $edge]
            }
        }
        nonseq {
            # preset and clear held through the cycle, which keeps Q at 1;
            # the clear rises at tc, the preset off before or after it
            set specs [list [list $clock 0 [cycle 0 $fast]] [list $data 0 {}] \
                [list $related 0 [list $clocking]] [list $pin 0 [list $moving]]]
            set iq 1
            if {$rule eq "latch_setup"} {
                set extra [list trigger $pin trigedge $edge]
            }
            set clock $related
        }
        default {
            set clockedges [concat [cycle 0 $fast] [list $clocking]]
            if {$pin eq [dict get $cell preset]} {
                # The cycle's rise stores the low D, and the preset sets Q
                # over it while the clock is high and is held from then on.
                set specs [list [list $clock 0 $clockedges] [list $data 0 {}] \
                    [list $clear 0 $release] [list $pin 1 [list [list $moved fall $fast] $moving]]]
                set iq 1
            } elseif {$pin ne $clear} {
                # The mux output follows the pin, or inverts it in an
                # inverted view. It holds the stored value at the cycle's
                # first edge and moves to the trial's level before the
                # second.
                set flip [list apply {{inverted dir} {
                    expr {!$inverted ? $dir : $dir eq "rise" ? "fall" : "rise"}
                }} $inverted]
                set start [expr {[{*}$flip $edge] eq "rise" ? 0 : 1}]
                set dataedges {}
                if {$start != $stored} {
                    lappend dataedges [list $moved [{*}$flip [expr {$start ? "rise" : "fall"}]] $fast]
                }
                lappend dataedges $moving
                set specs [list [list $clock 0 $clockedges] [list $pin [expr {$stored != $inverted}] $dataedges] \
                    [list $clear 0 $release]]
                foreach {other level} $held {
                    lappend specs [list $other $level {}]
                }
                set iq $stored
            } else {
                # the cycle's rise stores the high D, and the clear clears
                # it while the clock is high and is held from then on
                set specs [list [list $clock 0 $clockedges] [list $data 1 {}] \
                    [list $clear 1 [list [list $moved fall $fast] $moving]]]
                set iq 0
            }
        }
    }
    set loads [alcorn::char::loads $ctx [expr {[lindex [dict get $ctx grids delay] 1 0] * 1e-12}]]
    set title "[dict get $cell name] [dict get $table type] $pin $edge, slews $pinslew $clockslew"
    set ready [ready $specs $cycled]
    set built [staged $ctx $title $specs $ready $loads {} $ready "off=0 tc=1e-9" [list clock $cycled iq $iq]]
    set window [dict create pinramp $rp clockramp $rc side $side \
        clock $clock output [lindex [dict get $cell outputs] 0] \
        in [alcorn::char::level $ctx in] half [alcorn::char::level $ctx out] {*}$extra]
    set result [dict create prep [dict get $built prep] deck [dict get $built deck] rest [dict get $built rest] \
        start [dict get $built start] window $window specs $specs ready $ready]
    if {"asserted" in [dict get $table histories]} {
        dict set result asserted [asserted $ctx $table $title $moving $clocking $loads]
    }
    return $result
}

# The asserted history: from the operating point with the clock low, D
# at the other value and stored, the clear (preset) is asserted and its
# edge ends exactly the quiet time before the first trial ramp. No clock
# edge comes between. The trial edges are those of the clocked deck.
proc alcorn::constraint::asserted {ctx table title moving clocking loads} {
    variable away
    set cell [dict get $ctx cell]
    set pin [dict get $table pin]
    set clear [dict get $cell clear]
    set forced [expr {$pin eq [dict get $cell preset]}]
    set specs [list [list [dict get $cell clock] 0 [list $clocking]] [list [dict get $cell data] [expr {!$forced}] {}] \
        [list $pin 1 [list [list $away fall [dict get $ctx fast]] $moving]]]
    if {$pin ne $clear} {
        lappend specs [list $clear 1 {}]
    }
    set ready [ready $specs $pin]
    set hold [alcorn::cell::reststate $ctx 0 [expr {!$forced}]]
    set built [staged $ctx "$title, asserted" $specs $ready $loads {} $ready "off=0 tc=1e-9" \
        [list clock $pin iq $forced] $hold]
    return [dict create prep [dict get $built prep] deck [dict get $built deck] \
        start [alcorn::cell::rails $cell 0 $forced] ready $ready]
}

# Clock centre, stop and the start of the judged window of a trial at
# OFFSET, in the trial's own time. The time after the last trial edge is
# REST, or the window's own rest where it names one (bin/alcorn settle
# doubles it to measure the trial window).
proc alcorn::constraint::timing {window offset} {
    variable lead
    variable rest
    set after $rest
    if {[dict exists $window rest]} {
        set after [dict get $window rest]
        dict unset window rest
    }
    dict with window {}
    set s [expr {$side eq "before" ? -1 : 1}]
    set tc [expr {$lead + max($clockramp / 2, $pinramp / 2 - $s * $offset)}]
    set stop [expr {max($tc + $clockramp / 2, $tc + $s * $offset + $pinramp / 2) + $after}]
    if {[info exists high]} {
        # past the clock's falling edge
        set stop [expr {max($stop, $tc + 1.5 * $clockramp + $high + $after)}]
    }
    set from [expr {$tc - $clockramp}]
    if {[info exists trigger]} {
        # the delay starts at the constrained edge, which may come earlier
        set from [expr {min($from, $tc + $s * $offset - $pinramp / 2 - 1e-12)}]
    }
    return [list $tc $stop $from]
}

# The commands of one trial: parameters, reset, transient, the facts that
# the pass rules read, and the settle flag
proc alcorn::constraint::commands {window offset step} {
    lassign [timing $window $offset] tc stop from
    dict with window {}
    set end [expr {$stop - 1e-12}]
    return [list [format "alterparam off=%.6g" $offset] [format "alterparam tc=%.6g" $tc] reset \
        [format "tran 1e-12 %.6g 0 %g" $stop $step] \
        [format "meas tran final find v(%s) at=%.6g" $output $end] \
        [format "meas tran vmin min v(%s) from=%.6g to=%.6g" $output $from $end] \
        [format "meas tran vmax max v(%s) from=%.6g to=%.6g" $output $from $end] \
        [format "meas tran delay trig v(%s) val=%s td=%.6g %s=1 targ v(%s) val=%s td=%.6g cross=1" \
            {*}[expr {[info exists trigger] ? [list $trigger $in $from $trigedge] : [list $clock $in $from rise]}] \
            $output $half $from] \
        {*}[expr {[info exists high] ? [list [format "meas tran width trig v(%s) val=%s td=%.6g rise=1 targ v(%s) val=%s td=%.6g fall=1" \
            $output $half $from $output $half $from]] : {}}] \
        {*}[alcorn::char::settle $stop]]
}

# PULSES
# A pulse of width off (50 % to 50 %) from level0 and back, starting its
# first ramp at begin. Below one ramp length the pulse is a triangle that
# peaks short of the rail, so the PWL corners are written with min and max.
proc alcorn::constraint::pulse {name node level0 begin slew vdd} {
    set r [format %.6g [alcorn::char::ramp $slew]]
    set v0 [expr {$level0 ? $vdd : 0}]
    set sign [expr {$level0 ? "-" : "+"}]
    set peak "{$v0$sign$vdd*min(1,($r+off)/(2*$r))}"
    set points [list 0 $v0 "{$begin}" $v0 "{$begin+min($r,($r+off)/2)}" $peak \
        "{$begin+max(off,($r+off)/2+1e-15)}" $peak "{$begin+off+$r}" $v0]
    return "V$name $node 0 PWL([join $points])"
}

# A high or low clock pulse must store D; a low RESET_B pulse must clear Q
# for good, and a low SET_B pulse set it. A high CLK pulse through an open
# clock gate must come out whole, and a low one must let GATE in. The
# width is the parameter off.
# The preparing edges run once, as for the constraints, and the pulse deck
# starts at READY.
proc alcorn::constraint::pulsedeck {ctx pin level slew high {side {}}} {
    variable moved
    variable late
    variable lead
    set cell [dict get $ctx cell]
    set vdd [dict get $ctx vdd]
    set fast [dict get $ctx fast]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set preset [expr {$pin ne {} && $pin eq [dict get $cell preset]}]
    set output [lindex [dict get $cell outputs] 0]
    set r [alcorn::char::ramp $slew]
    set in [alcorn::char::level $ctx in]
    set half [alcorn::char::level $ctx out]
    set latch [expr {[dict get $cell group] eq "latch"}]
    set gate [expr {[dict get $cell group] eq "clockgate"}]

    # The clock (or enable) runs a cycle back to its level at the pulse.
    # A pulse of the clock itself can only show a value that D took after
    # the cycle's last edge, because that edge stores D, so there D moves
    # late. A clear or preset pulse finds the side state.
    set datastart 0
    set dataedges {}
    if {$gate && $level eq "low"} {
        # GATE low is latched, then rises while CLK is high
        set clockstart 1
        set dataedges [list [list $late rise $fast]]
        set iq 0
    } elseif {$gate} {
        # GATE high throughout, so GCLK follows a high pulse of CLK
        set clockstart 0
        set datastart 1
        set iq 1
    } elseif {$latch && $pin eq $clock} {
        # the latch stores 0, closes, and D rises
        set clockstart [expr {![alcorn::latch::openlevel $cell]}]
        set dataedges [list [list $late rise $fast]]
        set iq 0
    } elseif {$latch} {
        # the latch takes 1 once its clear is released, closes, and D falls
        set clockstart [expr {![alcorn::latch::openlevel $cell]}]
        set datastart 1
        set dataedges [list [list $late fall $fast]]
        set iq 1
    } elseif {$pin eq $clock && $level eq "high"} {
        # 0 is stored, and D rises before CLK falls
        set clockstart 0
        set dataedges [list [list $moved rise $fast]]
        set iq 0
    } elseif {$pin eq $clock} {
        # 0 is stored at the rise, and D rises after it
        set clockstart 1
        set dataedges [list [list $late rise $fast]]
        set iq 0
    } else {
        # Q is clocked to 1 (0 before a preset pulse), then D takes the
        # side state, before the cycle's last edge where CLK ends low
        set clockstart [expr {[dict exists $side $clock] && [dict get $side $clock]}]
        set datastart [expr {!$preset}]
        set iq [expr {!$preset}]
        if {[dict exists $side $data] && [dict get $side $data] == $preset} {
            set at [expr {$clockstart ? $late : $moved}]
            set dataedges [list [list $at [expr {$preset ? "rise" : "fall"}] $fast]]
        }
    }
    set specs [list [list $clock $clockstart [cycle $clockstart $fast]] [list $data $datastart $dataedges]]
    if {$clear ne {}} {
        lappend specs [list $clear 0 [list [list 0.1e-9 rise $fast]]]
    }
    if {$preset} {
        lappend specs [list $pin 1 {}]
    }

    # The pulse leaves its level LEAD after the saved state, exactly the
    # quiet time after the cycle, and is off wide; HIGH is the widest.
    set begin $lead
    set trigger rise
    set from [expr {$begin - 1e-12}]
    set stop [expr {$begin + $high + $r + 2e-9}]
    if {$latch && $pin eq $clock} {
        # the enable leaves its closed level and opens the latch for off
        set pulsed [pulse $clock $clock $clockstart $begin $slew $vdd]
        set rule flipflop
        set trigger [dict get $cell opening]
    } elseif {$pin eq $clock && $level eq "high"} {
        set pulsed [pulse $clock $clock 0 $begin $slew $vdd]
        set rule [expr {$gate ? "gated_pulse" : "flipflop"}]
    } elseif {$pin eq $clock} {
        # the delay runs from the pulse's rising end
        set pulsed [pulse $clock $clock 1 $begin $slew $vdd]
        set rule flipflop
    } else {
        set pulsed [pulse $pin $pin 1 $begin $slew $vdd]
        set from [expr {$begin + $high + $r + 1e-9}]
        set stop [expr {$from + 2e-9}]
        set rule removal
    }
    set measures [list \
        [format "meas tran final find v(%s) at=%.6g" $output [expr {$stop - 1e-12}]] \
        [format "meas tran vmin min v(%s) from=%.6g to=%.6g" $output $from [expr {$stop - 1e-12}]] \
        [format "meas tran vmax max v(%s) from=%.6g to=%.6g" $output $from [expr {$stop - 1e-12}]]]
    if {$rule in {flipflop gated_pulse}} {
        lappend measures [format "meas tran delay trig v(%s) val=%g td=%.6g %s=1 targ v(%s) val=%g td=%.6g cross=1" \
            $clock $in $from $trigger $output $half $from]
    }
    set loads [alcorn::char::loads $ctx [expr {[lindex [dict get $ctx grids delay] 1 0] * 1e-12}]]
    set title "[dict get $cell name] min_pulse_width $pin $level [join $side], slew $slew"

    # the staged decks, with the pulsed source put in whole
    set ready [ready $specs $clock]
    set result [staged $ctx $title $specs $ready $loads {} 0 "off=1e-9" [list clock $clock iq $iq]]
    set decks {}
    foreach kind {deck rest} {
        set lines [split [dict get $result $kind] \n]
        set index [lsearch -glob $lines "V$pin $pin 0 PWL(*"]
        if {$index < 0} {
            alcorn::fail "$title: no source of $pin to replace"
        }
        dict set decks $kind [join [lreplace $lines $index $index $pulsed] \n]
    }
    return [dict create prep [dict get $result prep] deck [dict get $decks deck] rest [dict get $decks rest] \
        start [dict get $result start] stop $stop measures $measures rule $rule specs $specs ready $ready]
}

# JOBS
proc alcorn::constraint::job {ctx dir deck settings} {
    set run "sh -c 'ngspice -b prep.sp > prep.txt 2>&1 && tclsh [alcorn::path bin alcorn] trial .'"
    set tran [alcorn::char::tran $ctx [dict get $deck stop]]
    dict set settings commands [concat [list $tran] [dict get $deck measures]]
    dict set settings stop [dict get $deck stop]
    dict set settings vdd [dict get $ctx vdd]
    set extra [dict create prep.sp [dict get $deck prep]]
    if {[dict exists $deck rest]} {
        dict set settings rest [dict create start [dict get $deck start]]
        dict set extra rest.sp [dict get $deck rest]
    }
    return [alcorn::char::job $dir [dict get $deck deck] $run [dict merge [dict create job.tcl $settings] $extra]]
}

# ENTRY JOBS
# Per table and corner, BASE holds a preparing run of each history that
# saves state (prep, prep_asserted), the shared relaxed trials of every
# history (relaxed/KEY, relaxed/rest_KEY, relaxed/asserted_KEY) and the
# entries. The preparing edges are the same for every entry of a table,
# so each job takes a copy of the saved state and stays self-contained.
proc alcorn::constraint::prepjob {ctx table base} {
    set fast [dict get $ctx fast]
    set built [deck $ctx $table $fast $fast]
    set dirs [list [alcorn::char::batch [file join $base prep] [dict get $built prep]]]
    if {[dict exists $built asserted]} {
        lappend dirs [alcorn::char::batch [file join $base prep_asserted] [dict get $built asserted prep]]
    }
    return $dirs
}

proc alcorn::constraint::saved {base {history clocked}} {
    set dir [file join $base [expr {$history eq "clocked" ? "prep" : "prep_$history"}]]
    alcorn::char::figures $dir
    set path [file join $dir prep.ic]
    if {![file exists $path]} {
        alcorn::fail "$dir: the preparing run wrote no prep.ic"
    }
    return [alcorn::readfile $path]
}

proc alcorn::constraint::relaxeddir {base key {history clocked}} {
    lassign $key kind slew
    set name [string map {. p} ${kind}_[format %.6g $slew]]
    return [file join $base relaxed [expr {$history eq "clocked" ? $name : "${history}_$name"}]]
}

# The deck of HISTORY in BUILT, its saved state or {} from rest, and
# where its outputs must start
proc alcorn::constraint::historydeck {built base history} {
    switch -- $history {
        clocked {return [list [dict get $built deck] [saved $base] {}]}
        rest {return [list [dict get $built rest] {} [dict get $built start]]}
        asserted {
            if {![dict exists $built asserted]} {
                alcorn::fail "$base: the table has no asserted history"
            }
            return [list [dict get $built asserted deck] [saved $base asserted] [dict get $built asserted start]]
        }
        default {alcorn::fail "$base: no history '$history'"}
    }
}

# The relaxed trial of KEY runs at the fast edge on the other axis, in
# any history.
proc alcorn::constraint::relaxedjob {ctx table base key {history clocked}} {
    set fast [dict get $ctx fast]
    lassign $key kind slew
    set slew [expr {$slew * 1e-9}]
    lassign [expr {$kind eq "clock" ? [list $fast $slew] : [list $slew $fast]}] pinslew clockslew
    set built [deck $ctx $table $pinslew $clockslew]
    set settings [dict create mode relaxed rule [dict get $table rule] expect [dict get $table expect] rail [rail $table] \
        vdd [dict get $ctx vdd] window [dict get $built window] step [dict get $ctx maxstep]]
    set offset [relaxed $pinslew $clockslew]
    dict set settings offset $offset
    dict set settings low $offset
    dict set settings high $offset
    set dir [relaxeddir $base $key $history]
    if {$history eq "rest"} {
        return [restjob $dir $built $settings]
    }
    lassign [historydeck $built $base $history] deck state start
    if {$start ne {}} {
        dict set settings start $start
    }
    return [trialjob $dir $deck $settings $state]
}

# A job of its own on the rest deck of BUILT: no saved state, and the
# outputs checked at the rails of the stored value
proc alcorn::constraint::restjob {dir built settings} {
    dict set settings saved 0
    dict set settings start [dict get $built start]
    return [alcorn::char::job $dir [dict get $built rest] "tclsh [alcorn::path bin alcorn] trial ." \
        [dict create job.tcl $settings]]
}

# One relaxed job of each history for each key that the slew pairs need
proc alcorn::constraint::relaxedjobs {ctx table base pairs} {
    set keys {}
    set dirs {}
    foreach pair $pairs {
        set key [relaxedkey $table {*}$pair]
        if {$key ne {} && $key ni $keys} {
            lappend keys $key
            foreach history [dict get $table histories] {
                lappend dirs [relaxedjob $ctx $table $base $key $history]
            }
        }
    }
    return $dirs
}

proc alcorn::constraint::relaxedof {base key {history clocked}} {
    set path [file join [relaxeddir $base $key $history] result.tcl]
    set result [alcorn::readfile $path]
    if {![dict exists $result delay]} {
        alcorn::fail "$path: no relaxed delay"
    }
    return [reference [expr {[dict exists $result width] ? "clockgate" : "flipflop"}] $result]
}

# One entry at slews in ns. PREDICTED is the value in ns that centres a
# bracket of 64 ps, or empty for a wide bracket and a bisection. The
# table's first history is searched, and each other one steps out from
# the largest boundary so far. deck.sp holds the searched history, with
# its saved state in prep.ic; every other one is HISTORY.sp, with its
# saved state in HISTORY.ic.
proc alcorn::constraint::entryjob {ctx table base pinslew clockslew predicted dir} {
    variable half
    variable reach
    set sp [expr {$pinslew * 1e-9}]
    set sc [expr {$clockslew * 1e-9}]
    set search [dict get $table search]
    if {$predicted eq {}} {
        set wide [expr {0.5e-9 + [alcorn::char::ramp $sp] / 2}]
        set bracket [list [expr {-$wide}] $wide]
        set guess 0.0
        set far [expr {2 * $wide}]
        set search bisection
    } else {
        set guess [expr {1e-9 * $predicted}]
        set bracket [alcorn::bisect::around $guess $half]
        set far $reach
    }
    set key [relaxedkey $table $pinslew $clockslew]
    set histories [dict get $table histories]
    set first [lindex $histories 0]
    set built [deck $ctx $table $sp $sc]
    lassign [historydeck $built $base $first] deck state start
    set settings [dict create mode search search $search rule [dict get $table rule] \
        expect [dict get $table expect] rail [rail $table] vdd [dict get $ctx vdd] \
        relaxed [expr {$key eq {} ? {} : [relaxedof $base $key $first]}] \
        predicted $guess bracket $bracket passing high \
        low [expr {[lindex $bracket 0] - $far}] high [expr {[lindex $bracket 1] + $far}] \
        window [dict get $built window] step [dict get $ctx maxstep] first $first order [lrange $histories 1 end]]
    if {$start ne {}} {
        dict set settings start $start
    }
    set extra {}
    foreach history [lrange $histories 1 end] {
        lassign [historydeck $built $base $history] other otherstate otherstart
        dict set settings $history [dict create start $otherstart \
            relaxed [expr {$key eq {} ? {} : [relaxedof $base $key $history]}]]
        if {$otherstate ne {}} {
            set other [string map [list "\n.include prep.ic\n" "\n.include $history.ic\n"] $other]
            dict set extra $history.ic $otherstate
        }
        dict set extra $history.sp $other
    }
    return [trialjob $dir $deck $settings $state $extra]
}

proc alcorn::constraint::trialjob {dir deck settings saved {extra {}}} {
    set run "tclsh [alcorn::path bin alcorn] trial ."
    set files [dict merge [dict create job.tcl $settings prep.ic $saved] $extra]
    return [alcorn::char::job $dir $deck $run $files]
}

# PREDICTION
# An entry is predicted from its finished neighbours: the plane through
# the three below and beside it, or along an edge of the grid the line
# through the two before it. The points crowd where the tables bend, so
# the line is taken over the index, not the slew. With a reference table
# (another corner), the neighbours' departure from it is extrapolated
# instead, which is far smoother. DONE maps {i j} to values in ns.
proc alcorn::constraint::predict {index1 index2 done i j {reference {}}} {
    set base [list apply {{index1 index2 reference i j} {
        if {$reference eq {}} {
            return 0.0
        }
        alcorn::interp::bilinear {*}$reference [lindex $index1 $i] [lindex $index2 $j]
    }} $index1 $index2 $reference]
    set r [list apply {{done base i j} {
        if {![dict exists $done [list $i $j]]} {
            alcorn::fail "prediction: entry $i $j is not done"
        }
        expr {[dict get $done [list $i $j]] - [{*}$base $i $j]}
    }} $done $base]
    if {$i > 0 && $j > 0} {
        set value [expr {[{*}$r [expr {$i - 1}] $j] + [{*}$r $i [expr {$j - 1}]] - [{*}$r [expr {$i - 1}] [expr {$j - 1}]]}]
    } elseif {$i > 0 || $j > 0} {
        set k [expr {max($i, $j)}]
        set at [list apply {{r i k} {
            {*}$r [expr {$i > 0 ? $k : 0}] [expr {$i > 0 ? 0 : $k}]
        }} $r $i]
        set value [{*}$at [expr {$k - 1}]]
        if {$k > 1} {
            set value [expr {2 * $value - [{*}$at [expr {$k - 2}]]}]
        }
    } elseif {$reference ne {}} {
        set value 0.0
    } else {
        return {}
    }
    return [expr {$value + [{*}$base $i $j]}]
}

# DIAGONAL WAVES
# Entries run by diagonals of the grid, i + j = k, each wave predicted by
# the waves before it, across all tables at once so that every worker has
# a job. PROGRESS is called with each table name as it finishes.
proc alcorn::constraint::grid {ctx tables references workers progress} {
    set dir [dict get $ctx dir]

    set dirs {}
    dict for {name table} $tables {
        lappend dirs {*}[prepjob $ctx $table [file join $dir $name]]
    }
    alcorn::jobs::run $dirs $workers

    set dirs {}
    dict for {name table} $tables {
        lassign [dict get $ctx grids $name] pinslews clockslews
        set pairs [concat {*}[lmap x $pinslews {lmap y $clockslews {list $x $y}}]]
        lappend dirs {*}[relaxedjobs $ctx $table [file join $dir $name] $pairs]
    }
    alcorn::jobs::run $dirs $workers

    set done [dict map {name table} $tables {list}]
    set total [tcl::mathop::+ 0 {*}[lmap {name table} $tables {
        expr {[llength [lindex [dict get $ctx grids $name] 0]] * [llength [lindex [dict get $ctx grids $name] 1]]}
    }]]
    set count 0
    set spent 0.0
    set last [::tcl::mathfunc::max {*}[lmap {name table} $tables {
        expr {[llength [lindex [dict get $ctx grids $name] 0]] + [llength [lindex [dict get $ctx grids $name] 1]] - 2}
    }]]
    for {set k 0} {$k <= $last} {incr k} {
        set dirs {}
        set plan {}
        dict for {name table} $tables {
            lassign [dict get $ctx grids $name] pinslews clockslews
            set reference [expr {[dict exists $references $name] ? [dict get $references $name] : {}}]
            for {set i [expr {max(0, $k - [llength $clockslews] + 1)}]} {$i <= min($k, [llength $pinslews] - 1)} {incr i} {
                set j [expr {$k - $i}]
                set predicted [predict $pinslews $clockslews [dict get $done $name] $i $j $reference]
                set entry [file join $dir $name e${i}_$j]
                lappend dirs [entryjob $ctx $table [file join $dir $name] \
                    [lindex $pinslews $i] [lindex $clockslews $j] $predicted $entry]
                lappend plan $name $i $j $entry
            }
        }
        alcorn::jobs::run $dirs $workers
        foreach {name i j entry} $plan {
            # each search is predicted from its neighbours' searches
            dict set done $name [list $i $j] [expr {1e9 * [alcorn::char::entry $entry searched]}]
            incr count
            set spent [expr {$spent + [tcl::mathop::+ 0.0 {*}[dict values [alcorn::char::cpu $entry]]]}]
        }
        set ended 0
        dict for {name table} $tables {
            lassign [dict get $ctx grids $name] pinslews clockslews
            if {$k == [llength $pinslews] + [llength $clockslews] - 2} {
                {*}$progress $name [list $count $total $spent]
                incr ended
            }
        }
        if {!$ended} {
            {*}$progress {} [list $count $total $spent]
        }
    }
}

# Entries at any slew pairs, each predicted by PREDICT (a command given
# the pair in ns, returning ns), under BASE; returns values in ns by pair.
proc alcorn::constraint::solve {ctx table base pairs predict workers} {
    alcorn::jobs::run [prepjob $ctx $table $base] $workers
    alcorn::jobs::run [relaxedjobs $ctx $table $base $pairs] $workers
    set dirs {}
    foreach pair $pairs {
        lassign $pair x y
        set dir [file join $base [string map {. p} p[format %.6g $x]_[format %.6g $y]]]
        lappend dirs [entryjob $ctx $table $base $x $y [{*}$predict $x $y] $dir]
    }
    alcorn::jobs::run $dirs $workers
    set result {}
    foreach pair $pairs dir $dirs {
        dict set result $pair [expr {1e9 * [alcorn::char::entry $dir]}]
    }
    return $result
}

# Pulse widths in two waves, as the clear arcs: every side state at the
# first and last slew, then the middle slews in the states that chose
# themselves there (the widest at both ends, or all of them).
proc alcorn::constraint::pulsejobs {ctx {wave ends}} {
    set cell [dict get $ctx cell]
    set slews [lindex [dict get $ctx grids pulse] 0]
    set last [expr {[llength $slews] - 1}]
    set dirs {}
    foreach arc [alcorn::cell::arcs $cell min_pulse_width] {
        foreach level [dict get $arc levels] {
            for {set i 0} {$i <= $last} {incr i} {
                set end [expr {$i == 0 || $i == $last}]
                if {$end != ($wave eq "ends")} continue
                set sides [expr {$end ? [pulsesides $ctx $arc] : [pulsechosen $ctx $arc $level]}]
                foreach side $sides {
                    set slew [lindex $slews $i]
                    lappend dirs [pulsejob $ctx $arc $level $side $slew [pulsedir $ctx $arc $level $side $slew]]
                }
            }
        }
    }
    return $dirs
}

# One bisection of a pulse width at SLEW (ns) in DIR
proc alcorn::constraint::pulsejob {ctx arc level side slew dir} {
    set s [expr {$slew * 1e-9}]
    set relaxed [expr {1e-9 + [alcorn::char::ramp $s]}]
    set high [expr {2 * $relaxed}]
    set deck [pulsedeck $ctx [dict get $arc pin] $level $s $high $side]
    set settings [dict create rule [dict get $deck rule] bracket [list 1e-12 $relaxed] passing high \
        relaxed $relaxed expect 1 rail [expr {[dict get $arc pin] eq [dict get $ctx cell preset]}] low 0 high $high]
    return [job $ctx $dir $deck $settings]
}

# The states of the middle slews: the one widest at both end slews, or
# every state where the ends disagree
proc alcorn::constraint::pulsechosen {ctx arc level} {
    set sides [pulsesides $ctx $arc]
    if {[llength $sides] < 2} {
        return $sides
    }
    set slews [lindex [dict get $ctx grids pulse] 0]
    set winners {}
    foreach slew [list [lindex $slews 0] [lindex $slews end]] {
        set best {}
        set widest {}
        foreach side $sides {
            set value [alcorn::char::entry [pulsedir $ctx $arc $level $side $slew]]
            if {$widest eq {} || $value > $widest} {
                set widest $value
                set best $side
            }
        }
        lappend winners $best
    }
    if {[lindex $winners 0] eq [lindex $winners 1]} {
        return [list [lindex $winners 0]]
    }
    return $sides
}

# Side states of a pulse-width arc: every state of the pins it names, or
# one empty state
proc alcorn::constraint::pulsesides {ctx arc} {
    if {![dict exists $arc sides]} {
        return [list {}]
    }
    return [alcorn::char::sides $ctx]
}

# Folders go by slew, so that the probes of a refinement are entries of
# the refined table
proc alcorn::constraint::pulsedir {ctx arc level side slew} {
    set folder s[string map {. p} [format %.6g $slew]]
    set name [dict get $arc pin]_$level
    if {$side ne {}} {
        return [file join [dict get $ctx dir] pulse $name [alcorn::char::sidename $side] $folder]
    }
    return [file join [dict get $ctx dir] pulse $name $folder]
}

# TRIALS
# One ngspice process per job, with alterparam and reset between trials.
# A relaxed job runs one trial; an entry searches with the secant or by
# bisection against the relaxed delay in its settings. A pulse job, and
# the check's decide and bisect jobs, run their own relaxed trial first.
proc alcorn::cmd::trial {args} {
    if {[llength $args] != 1} {
        alcorn::usage
    }
    set dir [lindex $args 0]
    set settings [alcorn::readfile [file join $dir job.tcl]]
    set mode [expr {[dict exists $settings mode] ? [dict get $settings mode] : "pulse"}]
    if {$mode eq "pulse"} {
        set prep [file join $dir prep.txt]
        alcorn::outcome::parse [alcorn::readfile $prep] $prep
    }
    # the check's jobs and the rest history's relaxed trials start from
    # rest and save no state
    set saved [expr {![dict exists $settings saved] || [dict get $settings saved]}]
    if {$saved && ![file exists [file join $dir prep.ic]]} {
        alcorn::fail "$dir: the preparing run wrote no prep.ic"
    }
    set rule [dict get $settings rule]
    set params [dict create vdd [dict get $settings vdd] expect [dict get $settings expect] \
        rail [dict get $settings rail] source $dir]
    set channel [alcorn::session::open [file join $dir deck.sp]]
    try {
        set run [list alcorn::constraint::once $channel $settings $dir]
        switch -- $mode {
            relaxed {
                set result [alcorn::constraint::relaxedtrial $run $rule $params [dict get $settings offset] $dir]
            }
            search {
                if {[dict get $settings relaxed] ne {}} {
                    dict set params relaxed [dict get $settings relaxed]
                }
                set result [alcorn::constraint::search $run $rule $params $settings]
                dict set result relaxed [dict get $settings relaxed]
                set first [expr {[dict exists $settings first] ? [dict get $settings first] : "clocked"}]
                set order [expr {[dict exists $settings order] ? [dict get $settings order]
                    : [dict exists $settings rest] ? "rest" : {}}]
                set result [alcorn::constraint::searched $result $first]
                foreach history $order {
                    set other [dict get $settings $history]
                    set otherparams [dict remove $params relaxed]
                    if {[dict get $other relaxed] ne {}} {
                        dict set otherparams relaxed [dict get $other relaxed]
                    }
                    set otherrun [alcorn::constraint::historyrun $channel $settings $dir $history]
                    set result [alcorn::constraint::larger $result $history \
                        [alcorn::constraint::resthistory $otherrun $settings $otherparams [dict get $result value]]]
                }
            }
            decide - bisect - pulse {
                # a pulse job keeps its relaxed width under the name relaxed
                set offset [dict get $settings [expr {$mode eq "pulse" ? "relaxed" : "offset"}]]
                set relaxed [alcorn::constraint::relaxedtrial $run $rule $params $offset $dir]
                if {[dict exists $relaxed delay]} {
                    dict set params relaxed [alcorn::constraint::reference $rule $relaxed]
                }
                set judge [list alcorn::constraint::judged $run $rule $params]
                if {$mode eq "decide"} {
                    set result [dict create outcomes [lmap offset [dict get $settings trials] {{*}$judge $offset}]]
                } else {
                    set options [dict create passing [dict get $settings passing]]
                    if {[dict exists $settings tolerance]} {
                        dict set options tolerance [dict get $settings tolerance]
                    }
                    set result [alcorn::bisect::search $judge {*}[dict get $settings bracket] $options]
                }
                dict set result relaxed $params
                if {$mode eq "pulse" && [dict exists $settings rest]} {
                    set restrun [alcorn::constraint::historyrun $channel $settings $dir rest]
                    set restparams [alcorn::constraint::restrelaxed $restrun $dir $rule [dict remove $params relaxed] $offset]
                    set result [alcorn::constraint::larger [alcorn::constraint::searched $result clocked] rest \
                        [alcorn::constraint::resthistory $restrun $settings $restparams [dict get $result value]]]
                }
            }
            probe {
                # figures at fixed steps from a boundary, given or bisected
                set relaxed [alcorn::constraint::relaxedtrial $run $rule $params [dict get $settings offset] $dir]
                if {[dict exists $relaxed delay]} {
                    dict set params relaxed [alcorn::constraint::reference $rule $relaxed]
                }
                set result [dict create relaxed $relaxed]
                if {[dict exists $settings boundary]} {
                    set boundary [dict get $settings boundary]
                } else {
                    set found [alcorn::bisect::search [list alcorn::constraint::judged $run $rule $params] \
                        {*}[dict get $settings bracket] [dict create passing [dict get $settings passing]]]
                    set boundary [dict get $found value]
                    dict set result search $found
                }
                dict set result boundary $boundary
                dict set result probes [lmap step [dict get $settings steps] {
                    set figures [{*}$run [expr {$boundary + $step}]]
                    list $step $figures [alcorn::outcome::judge $figures $rule $params]
                }]
            }
            default {
                alcorn::fail "$dir: unknown job mode '$mode'"
            }
        }
    } finally {
        alcorn::session::close $channel
    }
    alcorn::writefile [file join $dir result.tcl] $result
}

# OTHER HISTORIES
# The deck of another history replaces the searched one in the same
# ngspice process. Its trials check that the outputs start at the rails
# of the stored value where it names them, so a rest start on the other
# value fails the job.
proc alcorn::constraint::historyrun {channel settings dir history} {
    set text [alcorn::session::send $channel [list "source $history.sp"] "$dir $history.sp"]
    foreach line [split $text \n] {
        if {[regexp -nocase {\m(error|fatal)\M} $line] && ![string match -nocase "*model issue*" $line]} {
            alcorn::fail "$dir: $history.sp did not load: '[string trim $line]'"
        }
    }
    dict set settings start [dict get $settings $history start]
    return [list alcorn::constraint::once $channel $settings $dir]
}

# A pulse job's own relaxed trial from rest, on the rest deck's RUN
proc alcorn::constraint::restrelaxed {run dir rule params offset} {
    set relaxed [relaxedtrial $run $rule $params $offset "$dir (rest)"]
    if {[dict exists $relaxed delay]} {
        dict set params relaxed [reference $rule $relaxed]
    }
    return $params
}

# One rest trial at the clocked boundary CLOCKED on the rest deck's RUN;
# where it fails, steps out from it until a rest trial passes, and
# bisects within the last step.
proc alcorn::constraint::resthistory {run settings params clocked} {
    variable steps
    return [alcorn::bisect::stepout [list alcorn::constraint::judged $run [dict get $settings rule] $params] $clocked \
        [dict create passing [dict get $settings passing] steps $steps]]
}

# An entry is the largest over its histories, and each is kept: the
# searched one's boundary under searched (and clocked, where it is that
# one), every other one's stepping out under its name.
proc alcorn::constraint::searched {result history} {
    dict set result first $history
    dict set result searched [dict get $result value]
    if {$history eq "clocked"} {
        dict set result clocked [dict get $result value]
    }
    return $result
}

proc alcorn::constraint::larger {result history stepped} {
    dict set result $history $stepped
    dict lappend result order $history
    dict set result value [expr {max([dict get $result value], [dict get $stepped value])}]
    return $result
}

# A relaxed trial must pass; a class with a reference delay must also
# show the output edge that gives it.
proc alcorn::constraint::relaxedtrial {run rule params offset dir} {
    set figures [{*}$run $offset]
    set result [dict create figures $figures]
    if {[referenced $rule [dict get $params expect]]} {
        foreach name [expr {$rule eq "clockgate" ? {delay width} : {delay}}] {
            if {![dict exists $figures $name]} {
                alcorn::fail "$dir: the relaxed trial has no output edge ($name)"
            }
            dict set result $name [dict get $figures $name]
        }
        dict set params relaxed [reference $rule $figures]
    }
    if {[alcorn::outcome::judge $figures $rule $params] ne "pass"} {
        alcorn::fail "$dir: the relaxed trial fails"
    }
    return $result
}

# The search of one entry; a class with no reference delay, or a job
# marked so, bisects.
proc alcorn::constraint::search {run rule params settings} {
    set judge [list alcorn::constraint::judged $run $rule $params]
    set passing [dict get $settings passing]
    lassign [dict get $settings bracket] low high
    if {[dict get $settings search] eq "bisection" || ![dict exists $params relaxed]} {
        set result [alcorn::bisect::search $judge $low $high [dict create passing $passing]]
        dict set result method bisection
        return $result
    }
    set relaxed [dict get $params relaxed]
    set measured [list alcorn::constraint::measured $run $rule $params]
    return [alcorn::bisect::secant $measured [dict get $settings predicted] $low $high \
        [expr {0.1 * $relaxed}] [dict create passing $passing]]
}

# The outcome of a trial and its push-out over the relaxed delay, empty
# when the output did not reach the expected rail with an edge
proc alcorn::constraint::measured {run rule params offset} {
    set figures [{*}$run $offset]
    set outcome [alcorn::outcome::judge $figures $rule $params]
    set pushout {}
    set rail [expr {[dict get $params expect] * [dict get $params vdd]}]
    if {[dict exists $figures delay] && abs([dict get $figures final] - $rail) <= 0.1 * [dict get $params vdd]} {
        set pushout [expr {[dict get $figures delay] - [dict get $params relaxed]}]
    }
    return [dict create outcome $outcome pushout $pushout]
}

proc alcorn::constraint::once {channel settings dir offset} {
    if {$offset < [dict get $settings low] || $offset > [dict get $settings high]} {
        alcorn::fail "$dir: offset $offset lies outside the search's range"
    }
    if {[dict exists $settings window]} {
        set commands [commands [dict get $settings window] $offset [dict get $settings step]]
    } else {
        set stop [dict get $settings stop]
        set commands [list "alterparam off=[format %.6g $offset]" reset]
        lappend commands {*}[dict get $settings commands]
        lappend commands {*}[alcorn::char::settle $stop]
    }
    # a rest trial reads where its outputs start
    set start [expr {[dict exists $settings start] ? [dict get $settings start] : {}}]
    dict for {pin level} $start {
        lappend commands "meas tran start_$pin find v($pin) at=1e-12"
    }
    set text [alcorn::session::send $channel $commands "$dir offset $offset"]
    set crossings [expr {[dict get $settings rule] eq "clockgate" ? {delay width} : {delay}}]
    set parsed [alcorn::outcome::parse $text "$dir offset $offset" $crossings]
    set figures [dict get $parsed figures]
    started $figures $start [dict get $settings vdd] "$dir offset $offset"
    return $figures
}

# Outputs that start more than 10 % of the supply away from the rails of
# the stored value show a rest start on the other value, which is no
# failing trial but a failed job.
proc alcorn::constraint::started {figures start vdd source} {
    dict for {pin level} $start {
        set name start_$pin
        if {![dict exists $figures $name]} {
            set name [string tolower $name]
        }
        if {![dict exists $figures $name]} {
            alcorn::fail "$source: no start level of $pin"
        }
        set value [dict get $figures $name]
        if {abs($value - $level * $vdd) > 0.1 * $vdd} {
            alcorn::fail [format "%s: %s starts at %.4g V, not within 10 %% of %g V, so the rest start holds the other value" \
                $source $pin $value [expr {$level * $vdd}]]
        }
    }
}

proc alcorn::constraint::judged {run rule params offset} {
    return [alcorn::outcome::judge [{*}$run $offset] $rule $params]
}
