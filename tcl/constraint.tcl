namespace eval alcorn::constraint {
    variable ready 2.5e-9    ;# s, end of the preparing edges
    variable reach 960e-12   ;# s, how far four doublings of a 64 ps bracket move an end
}

# TABLES
# Per constraint table: the constrained pin and edge, whether its edge
# comes before (setup, recovery) or after (hold, removal) the clock, the
# stored value before the trial, and the pass rule.
proc alcorn::constraint::tables {cell} {
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    return [dict create \
        setup_rise    [dict create pin $data  edge rise side before stored 0 expect 1 rule flipflop type setup_rising] \
        setup_fall    [dict create pin $data  edge fall side before stored 1 expect 0 rule flipflop type setup_rising] \
        hold_rise     [dict create pin $data  edge rise side after  stored 1 expect 0 rule flipflop type hold_rising] \
        hold_fall     [dict create pin $data  edge fall side after  stored 0 expect 1 rule flipflop type hold_rising] \
        recovery_rise [dict create pin $clear edge rise side before stored 0 expect 1 rule flipflop type recovery_rising] \
        removal_rise  [dict create pin $clear edge rise side after  stored 0 expect 0 rule removal  type removal_rising]]
}

# The offset at which a constraint is surely met
proc alcorn::constraint::relaxed {pinslew clockslew} {
    return [expr {0.6e-9 + ([alcorn::char::ramp $pinslew] + [alcorn::char::ramp $clockslew]) / 2}]
}

# DECKS
# Every trial starts from the state that the preparing edges leave at
# READY: prep.sp runs them once and writes the node voltages with
# wrnodev, and the trial deck holds them as .ic, its times shifted by
# READY. The preparing edges cost about half of a trial's time points.
# The .ic values go through an operating point rather than uic, because
# uic leaves the models' own internal nodes at zero and Q jumps by 0.3 V
# in the first picoseconds.
proc alcorn::constraint::staged {ctx title specs ready loads measures stop params} {
    set vdd [dict get $ctx vdd]
    set prep {}
    set trial [list ".include prep.ic"]
    foreach spec $specs {
        lassign $spec name start edges
        set early {}
        set late {}
        set level $start
        foreach edge $edges {
            lassign $edge begin dir slew
            if {[llength $begin] == 1 && [string is double -strict $begin] && $begin < $ready} {
                if {$begin + [alcorn::char::ramp $slew] > $ready - 0.3e-9} {
                    alcorn::fail "$title: a preparing edge of $name ends too close to the trials"
                }
                lappend early $edge
                set level [expr {$dir eq "rise"}]
            } else {
                lappend late [list [shifted $begin $ready] $dir $slew]
            }
        }
        lappend prep [alcorn::char::pwl $name $name $start $early $vdd]
        lappend trial [alcorn::char::pwl $name $name $level $late $vdd]
    }
    set control [list [format "tran 1e-12 %.6g 0 %g" $ready [dict get $ctx maxstep]] "wrnodev prep.ic"]
    lappend control {*}[alcorn::char::settle $ready]
    return [dict create \
        prep [alcorn::char::deck $ctx "$title, preparing edges" $prep $loads $control] \
        deck [alcorn::char::deck $ctx $title $trial $loads {} $params] \
        stop [expr {$stop - $ready}] \
        measures [lmap line $measures {shiftline $line $ready}]]
}

# A begin time less READY: a number, or {BASE SIGN} for BASE-off or BASE+off
proc alcorn::constraint::shifted {begin ready} {
    if {[llength $begin] == 2} {
        lassign $begin base sign
        return [format "%.6g%soff" [expr {$base - $ready}] $sign]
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

# The clock edge is centred at T, and the constrained edge at T-off
# (before) or T+off (after); T leaves room for every offset the search
# may try.
proc alcorn::constraint::deck {ctx table pinslew clockslew low high} {
    variable ready
    set cell [dict get $ctx cell]
    set vdd [dict get $ctx vdd]
    set fast [dict get $ctx fast]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set output [lindex [dict get $cell outputs] 0]
    dict with table {}
    set rp [alcorn::char::ramp $pinslew]
    set rc [alcorn::char::ramp $clockslew]
    set span [expr {max(abs($low), abs($high))}]
    set T [expr {$ready + 0.3e-9 + $rp + $span}]
    set stop [expr {$T + max($high, 0) + $rp + $rc + 2e-9}]
    set sign [expr {$side eq "before" ? "-" : "+"}]
    set moving [list [list [expr {$T - $rp / 2}] $sign] $edge $pinslew]

    # preparing edges
    set clockedges {}
    if {$stored} {
        lappend clockedges [list 0.5e-9 rise $fast] [list 1.5e-9 fall $fast]
    }
    lappend clockedges [list [expr {$T - $rc / 2}] rise $clockslew]
    if {$pin eq $data} {
        set start [expr {$edge eq "rise" ? 0 : 1}]
        set dataedges {}
        if {$stored && !$start} {
            # stored 1 with D starting low needs a high D at the first edge
            set start 1
            lappend dataedges [list 2e-9 fall $fast]
        } elseif {!$stored && $start && $side eq "after"} {
            set start 0
            lappend dataedges [list 1e-9 rise $fast]
        }
        lappend dataedges $moving
        set specs [list [list $clock 0 $clockedges] [list $data $start $dataedges] \
            [list $clear 0 [list [list 0.1e-9 rise $fast]]]]
    } else {
        set specs [list [list $clock 0 $clockedges] [list $data 1 {}] [list $clear 0 [list $moving]]]
    }
    set in [alcorn::char::level $ctx in]
    set half [alcorn::char::level $ctx out]
    set from [expr {$T - $rc}]
    set measures [list \
        [format "meas tran final find v(%s) at=%.6g" $output [expr {$stop - 1e-12}]] \
        [format "meas tran vmin min v(%s) from=%.6g to=%.6g" $output $from [expr {$stop - 1e-12}]] \
        [format "meas tran vmax max v(%s) from=%.6g to=%.6g" $output $from [expr {$stop - 1e-12}]] \
        [format "meas tran delay trig v(%s) val=%g td=%.6g rise=1 targ v(%s) val=%g td=%.6g cross=1" \
            $clock $in $from $output $half $from]]
    set loads [alcorn::char::loads $ctx [expr {[lindex [dict get $ctx grids delay] 1 0] * 1e-12}]]
    set title "[dict get $cell name] [dict get $table type] $pin $edge, slews $pinslew $clockslew"
    return [staged $ctx $title $specs $ready $loads $measures $stop "off=0"]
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
# for good. The width is the parameter off. The preparing edges run once,
# as for the constraints, and the pulse deck starts at READY.
proc alcorn::constraint::pulsedeck {ctx pin level slew high {side {}}} {
    set cell [dict get $ctx cell]
    set vdd [dict get $ctx vdd]
    set fast [dict get $ctx fast]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set output [lindex [dict get $cell outputs] 0]
    set r [alcorn::char::ramp $slew]
    set in [alcorn::char::level $ctx in]
    set half [alcorn::char::level $ctx out]
    set clockedges {}
    set dataedges {}
    set clockstart 0
    if {$pin eq $clock} {
        set ready 0.5e-9
        set clockstart [expr {$level eq "low"}]
    } else {
        # Q is clocked to 1, then CLK and D take the side state before the pulse
        set ready 3.5e-9
        set clockedges [list [list 0.5e-9 rise $fast] [list 1.5e-9 fall $fast]]
        if {[dict exists $side $clock] && [dict get $side $clock]} {
            lappend clockedges [list 2.5e-9 rise $fast]
        }
        if {[dict exists $side $data] && ![dict get $side $data]} {
            set dataedges [list [list 3e-9 fall $fast]]
        }
    }
    set specs [list [list $clock $clockstart $clockedges] [list $data 1 $dataedges] \
        [list $clear 0 [list [list 0.1e-9 rise $fast]]]]

    # the pulse, in the trial's own time
    set T [expr {0.3e-9 + $r + $high}]
    set begin [format %.6g [expr {$T - $r / 2}]]
    if {$pin eq $clock && $level eq "high"} {
        set pulsed [pulse $clock $clock 0 $begin $slew $vdd]
        set from [expr {$T - $r}]
        set stop [expr {$T + $high + $r + 2e-9}]
        set rule flipflop
    } elseif {$pin eq $clock} {
        # the clock rises at T, so the low pulse starts off earlier
        set pulsed [pulse $clock $clock 1 "$begin-off" $slew $vdd]
        set from [expr {$T - $r}]
        set stop [expr {$T + $r + 2e-9}]
        set rule flipflop
    } else {
        set pulsed [pulse $clear $clear 1 $begin $slew $vdd]
        set from [expr {$T + $high + $r + 1e-9}]
        set stop [expr {$from + 2e-9}]
        set rule removal
    }
    set measures [list \
        [format "meas tran final find v(%s) at=%.6g" $output [expr {$stop - 1e-12}]] \
        [format "meas tran vmin min v(%s) from=%.6g to=%.6g" $output $from [expr {$stop - 1e-12}]] \
        [format "meas tran vmax max v(%s) from=%.6g to=%.6g" $output $from [expr {$stop - 1e-12}]]]
    if {$rule eq "flipflop"} {
        lappend measures [format "meas tran delay trig v(%s) val=%g td=%.6g rise=1 targ v(%s) val=%g td=%.6g cross=1" \
            $clock $in $from $output $half $from]
    }
    set loads [alcorn::char::loads $ctx [expr {[lindex [dict get $ctx grids delay] 1 0] * 1e-12}]]
    set title "[dict get $cell name] min_pulse_width $pin $level [join $side], slew $slew"

    # the staged decks, with the pulsed source put in whole
    set result [staged $ctx $title $specs $ready $loads {} 0 "off=1e-9"]
    set name [expr {$pin eq $clock ? $clock : $clear}]
    set lines [split [dict get $result deck] \n]
    set index [lsearch -glob $lines "V$name $name 0 PWL(*"]
    if {$index < 0} {
        alcorn::fail "$title: no source of $name to replace"
    }
    set text [join [lreplace $lines $index $index $pulsed] \n]
    return [dict create prep [dict get $result prep] deck $text stop $stop measures $measures rule $rule]
}

# JOBS
proc alcorn::constraint::job {ctx dir deck settings} {
    set run "sh -c 'ngspice -b prep.sp > prep.txt 2>&1 && tclsh [alcorn::path bin alcorn] trial .'"
    set tran [alcorn::char::tran $ctx [dict get $deck stop]]
    dict set settings commands [concat [list $tran] [dict get $deck measures]]
    dict set settings stop [dict get $deck stop]
    dict set settings vdd [dict get $ctx vdd]
    return [alcorn::char::job $dir [dict get $deck deck] $run [dict create job.tcl $settings prep.sp [dict get $deck prep]]]
}

# One job per entry. With no prediction the bracket is wide and the
# corner entries come first; the rest start from what the corners predict.
# With WHICH all, every entry starts from PREDICT, another corner's table.
# A wide bracket's deck has room for one doubling each way only, because
# its window sets the length of every trial.
proc alcorn::constraint::jobs {ctx table name {predict {}} {which {}}} {
    lassign [dict get $ctx grids $name] pinslews clockslews
    set dirs {}
    set last1 [expr {[llength $pinslews] - 1}]
    set last2 [expr {[llength $clockslews] - 1}]
    set i 0
    foreach pinslew $pinslews {
        set j 0
        foreach clockslew $clockslews {
            set corner [expr {($i == 0 || $i == $last1) && ($j == 0 || $j == $last2)}]
            if {$which eq "all" || ($predict eq {}) != !$corner} {
                set dir [file join [dict get $ctx dir] $name e${i}_$j]
                lappend dirs [entryjob $ctx $table $pinslew $clockslew $predict $dir]
            }
            incr j
        }
        incr i
    }
    return $dirs
}

# One entry at slews in ns; PREDICT is a table {index1 index2 values} in
# ns whose bilinear value centres the bracket, or empty for a wide one.
proc alcorn::constraint::entryjob {ctx table pinslew clockslew predict dir} {
    set sp [expr {$pinslew * 1e-9}]
    set sc [expr {$clockslew * 1e-9}]
    set relaxed [relaxed $sp $sc]
    if {$predict eq {}} {
        set wide [expr {0.5e-9 + [alcorn::char::ramp $sp] / 2}]
        set bracket [list [expr {-$wide}] $wide]
        set reach [expr {2 * $wide}]
    } else {
        set guess [expr {1e-9 * [alcorn::interp::bilinear {*}$predict $pinslew $clockslew]}]
        set bracket [alcorn::bisect::around $guess]
        set reach $alcorn::constraint::reach
    }
    set low [expr {min([lindex $bracket 0] - $reach, 0)}]
    set high [expr {max([lindex $bracket 1] + $reach, $relaxed)}]
    set deck [deck $ctx $table $sp $sc $low $high]
    set settings [dict create rule [dict get $table rule] bracket $bracket passing high \
        relaxed $relaxed expect [dict get $table expect] rail 0 low $low high $high]
    return [job $ctx $dir $deck $settings]
}

# Pulse widths in two waves, as the clear arcs: every side state at the
# first and last slew, then the middle slews in the states that chose
# themselves there (the widest at both ends, or all of them).
proc alcorn::constraint::pulsejobs {ctx {wave ends}} {
    set cell [dict get $ctx cell]
    set slews [lindex [dict get $ctx grids setup_rise] 1]
    set last [expr {[llength $slews] - 1}]
    set dirs {}
    foreach arc [alcorn::cell::arcs $cell min_pulse_width] {
        foreach level [dict get $arc levels] {
            for {set i 0} {$i <= $last} {incr i} {
                set end [expr {$i == 0 || $i == $last}]
                if {$end != ($wave eq "ends")} continue
                set sides [expr {$end ? [pulsesides $ctx $arc] : [pulsechosen $ctx $arc $level]}]
                set s [expr {[lindex $slews $i] * 1e-9}]
                set relaxed [expr {1e-9 + [alcorn::char::ramp $s]}]
                set high [expr {2 * $relaxed}]
                foreach side $sides {
                    set deck [pulsedeck $ctx [dict get $arc pin] $level $s $high $side]
                    set settings [dict create rule [dict get $deck rule] bracket [list 1e-12 $relaxed] passing high \
                        relaxed $relaxed expect 1 rail 0 low 0 high $high]
                    lappend dirs [job $ctx [pulsedir $ctx $arc $level $side $i] $deck $settings]
                }
            }
        }
    }
    return $dirs
}

# The states of the middle slews: the one widest at both end slews, or
# every state where the ends disagree
proc alcorn::constraint::pulsechosen {ctx arc level} {
    set sides [pulsesides $ctx $arc]
    if {[llength $sides] < 2} {
        return $sides
    }
    set last [expr {[llength [lindex [dict get $ctx grids setup_rise] 1]] - 1}]
    set winners {}
    foreach i [list 0 $last] {
        set best {}
        set widest {}
        foreach side $sides {
            set value [alcorn::char::entry [pulsedir $ctx $arc $level $side $i]]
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

proc alcorn::constraint::pulsedir {ctx arc level side index} {
    set name [dict get $arc pin]_$level
    if {$side ne {}} {
        return [file join [dict get $ctx dir] pulse $name [alcorn::char::sidename $side] s$index]
    }
    return [file join [dict get $ctx dir] pulse $name s$index]
}

# TRIALS
# One ngspice process per entry: the relaxed trial, then the bisection,
# with alterparam and reset between trials.
proc alcorn::cmd::trial {dir} {
    set settings [alcorn::readfile [file join $dir job.tcl]]
    set prep [file join $dir prep.txt]
    alcorn::outcome::parse [alcorn::readfile $prep] $prep
    if {![file exists [file join $dir prep.ic]]} {
        alcorn::fail "$dir: the preparing run wrote no prep.ic"
    }
    set channel [alcorn::session::open [file join $dir deck.sp]]
    set trials {}
    try {
        set run [list alcorn::constraint::once $channel $settings $dir]
        set params [dict create vdd [dict get $settings vdd] expect [dict get $settings expect] \
            rail [dict get $settings rail]]
        set figures [{*}$run [dict get $settings relaxed]]
        if {[dict get $settings rule] ne "removal"} {
            if {![dict exists $figures delay]} {
                alcorn::fail "$dir: the relaxed trial has no output edge"
            }
            dict set params relaxed [dict get $figures delay]
        }
        if {[alcorn::outcome::judge $figures [dict get $settings rule] $params] ne "pass"} {
            alcorn::fail "$dir: the relaxed trial fails"
        }
        set judge [list alcorn::constraint::judged $run [dict get $settings rule] $params]
        set result [alcorn::bisect::search $judge {*}[dict get $settings bracket] \
            [dict create passing [dict get $settings passing]]]
        dict set result relaxed $params
    } finally {
        alcorn::session::close $channel
    }
    alcorn::writefile [file join $dir result.tcl] $result
}

proc alcorn::constraint::once {channel settings dir offset} {
    if {$offset < [dict get $settings low] || $offset > [dict get $settings high]} {
        alcorn::fail "$dir: offset $offset lies outside the deck's window"
    }
    set stop [dict get $settings stop]
    set commands [list "alterparam off=[format %.6g $offset]" reset]
    lappend commands {*}[dict get $settings commands]
    lappend commands {*}[alcorn::char::settle $stop]
    set text [alcorn::session::send $channel $commands "$dir offset $offset"]
    set parsed [alcorn::outcome::parse $text "$dir offset $offset"]
    return [dict get $parsed figures]
}

proc alcorn::constraint::judged {run rule params offset} {
    return [alcorn::outcome::judge [{*}$run $offset] $rule $params]
}
