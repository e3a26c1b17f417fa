namespace eval alcorn::recheck {
    variable quiet 5e-9        ;# s, from the clock's last preparing ramp to the first trial ramp
    variable lead 0.5e-9       ;# s, from the operating point to the first trial ramp at rest
    variable leave 1e-9        ;# s, the clock leaves its trial level and stores the value
    variable turn 1.8e-9       ;# s, the other inputs take their trial levels
    variable return 2.6e-9     ;# s, the clock comes back, the last preparing edge
    variable after 3.2e-9      ;# s, an input that the clock's return would store moves
    variable rest 2e-9         ;# s, after the last trial ramp
    variable half 32e-12       ;# s, half width of a bisection bracket around the model value
    variable reach 1e-9        ;# s, past the 960 ps that four doublings of that bracket move an end
    variable tolerance 1e-12   ;# s, width at which a bisection stops
    variable gatehigh 1e-9     ;# s, a clock gate's CLK stays high after its rising ramp
}

# SOURCES
# A source is {pin start preparing trial}. A preparing edge is
# {begin dir slew} at a fixed time. A trial item is {edge base sign dir
# slew}, which begins at base + sign * off, or {pulse base slew}, a pulse
# of width off (50 % to 50 %) leaving the level that the preparing edges
# left at base. While a deck is planned, the bases count from the clock
# edge tc (from the pulse in a pulse deck), and place turns them into times.
proc alcorn::recheck::place {sources tc} {
    lmap source $sources {
        lassign $source pin start preparing trial
        list $pin $start $preparing [lmap item $trial {
            set base [lindex $item 1]
            if {[string is double -strict $tc]} {
                lset item 1 [expr {$base + $tc}]
            } else {
                # tc is an expression in off
                lset item 1 [format "%s%s%s" $tc [expr {$base < 0 ? "-" : "+"}] [stamp [expr {abs($base)}]]]
            }
        }]
    }
}

# Start of the first trial ramp and end of the last one at offset OFF
proc alcorn::recheck::span {sources off} {
    set first {}
    set last {}
    foreach source $sources {
        foreach item [lindex $source 3] {
            if {[lindex $item 0] eq "pulse"} {
                lassign $item kind base slew
                set start $base
                set end [expr {$base + $off + [alcorn::char::ramp $slew]}]
            } else {
                lassign $item kind base sign dir slew
                set start [expr {$base + $sign * $off}]
                set end [expr {$start + [alcorn::char::ramp $slew]}]
            }
            if {$first eq {} || $start < $first} {
                set first $start
            }
            if {$last eq {} || $end > $last} {
                set last $end
            }
        }
    }
    if {$first eq {}} {
        alcorn::fail "check deck: no trial edge"
    }
    return [list $first $last]
}

proc alcorn::recheck::stamp {value} {
    return [format %.12g $value]
}

proc alcorn::recheck::wave {pin start preparing trial vdd} {
    set level [expr {$start ? $vdd : 0.0}]
    set points [list 0 $level]
    foreach edge $preparing {
        lassign $edge begin dir slew
        set next [expr {$dir eq "rise" ? $vdd : 0.0}]
        lappend points [stamp $begin] $level [stamp [expr {$begin + [alcorn::char::ramp $slew]}]] $next
        set level $next
    }
    foreach item $trial {
        if {[lindex $item 0] eq "pulse"} {
            # Below one ramp length the pulse is a triangle that peaks
            # short of the rail, so its corners are written with min and max.
            lassign $item kind base slew
            set r [stamp [alcorn::char::ramp $slew]]
            set b [stamp $base]
            set sign [expr {$level > 0 ? "-" : "+"}]
            set peak "{$level$sign$vdd*min(1,($r+off)/(2*$r))}"
            lappend points $b $level "{$b+min($r,($r+off)/2)}" $peak \
                "{$b+max(off,($r+off)/2+1e-15)}" $peak "{$b+off+$r}" $level
            continue
        }
        lassign $item kind base sign dir slew
        set next [expr {$dir eq "rise" ? $vdd : 0.0}]
        set length [stamp [alcorn::char::ramp $slew]]
        set numeric [string is double -strict $base]
        if {$sign == 0 && $numeric} {
            lappend points [stamp $base] $level [stamp [expr {$base + $length}]] $next
        } else {
            set moved [expr {$numeric ? [stamp $base] : $base}]
            if {$sign != 0} {
                append moved [expr {$sign > 0 ? "+" : "-"}] off
            }
            lappend points "{$moved}" $level "{$moved+$length}" $next
        }
        set level $next
    }
    return "V$pin $pin 0 PWL([join $points])"
}

# The deck, the stop time and the commands of one trial (transient and
# measures). FROM is where the judged window and the delay start.
proc alcorn::recheck::build {ctx title sources stop from output trigger width low {history clocked} {level {}} {iq {}}} {
    set vdd [dict get $ctx vdd]
    set stop [expr {double([format %.6g $stop])}]    ;# as the tran line writes it
    set lines [lmap source $sources {wave {*}$source $vdd}]
    set start {}
    set held {}
    if {$history in {rest asserted}} {
        # the closed latches are held at the stored value while the
        # operating point is found, and nothing else is
        set held [alcorn::cell::reststate $ctx $level $iq]
        set lines [concat $held $lines]
        set start [alcorn::cell::rails [dict get $ctx cell] $level $iq]
    }
    set loads [alcorn::char::loads $ctx [expr {[lindex [dict get $ctx grids delay] 1 0] * 1e-12}]]
    set deck [alcorn::char::deck $ctx $title $lines $loads {} "off=[format %.6g $low]"]
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.(ic|nodeset)\M|\muic\M} $line] && $line ni $held} {
            alcorn::fail "$title: the deck holds saved state: '$line'"
        }
    }
    set in [alcorn::char::level $ctx in]
    set half [alcorn::char::level $ctx out]
    set end [expr {$stop - 1e-12}]
    set measures [list \
        [format "meas tran final find v(%s) at=%.9g" $output $end] \
        [format "meas tran vmin min v(%s) from=%.9g to=%.9g" $output $from $end] \
        [format "meas tran vmax max v(%s) from=%.9g to=%.9g" $output $from $end]]
    if {$trigger ne {}} {
        lassign $trigger pin edge
        lappend measures [format "meas tran delay trig v(%s) val=%s td=%.9g %s=1 targ v(%s) val=%s td=%.9g cross=1" \
            $pin $in $from $edge $output $half $from]
    }
    if {$width} {
        lappend measures [format "meas tran width trig v(%s) val=%s td=%.9g rise=1 targ v(%s) val=%s td=%.9g fall=1" \
            $output $half $from $output $half $from]
    }
    return [dict create deck $deck stop $stop commands [concat [list [alcorn::char::tran $ctx $stop]] $measures] \
        start $start]
}

# CONSTRAINT DECKS
# The sources of one constraint trial. The clock edge is centred at tc
# and the constrained edge at tc-off (before) or tc+off (after). In the
# clocked history the preparing edges are a cycle of the cell's own
# clock or enable that stores the table's value.
proc alcorn::recheck::sources {ctx table pinslew clockslew {history clocked}} {
    variable gatehigh
    variable turn
    set cell [dict get $ctx cell]
    set fast [dict get $ctx fast]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set preset [dict get $cell preset]
    set pin [dict get $table pin]
    set edge [dict get $table edge]
    set stored [dict get $table stored]
    set rp [alcorn::char::ramp $pinslew]
    set rc [alcorn::char::ramp $clockslew]
    set sign [expr {[dict get $table side] eq "before" ? -1 : 1}]
    set moving [list edge [expr {-$rp / 2}] $sign $edge $pinslew]
    set clocking [list edge [expr {-$rc / 2}] 0 rise $clockslew]
    set trigger [list $clock rise]
    set release [list [list 0.1e-9 rise $fast]]
    set cycled $clock

    switch -- [dict get $cell group] {
        clockgate {
            # GATE is latched at the cycle's rise and stays
            set falling [list edge [expr {$rc / 2 + $gatehigh}] 0 fall $clockslew]
            set sources [list [list $clock 0 [cycle 0 $fast] [list $clocking $falling]] [list $data $stored {} [list $moving]]]
            set iq $stored
        }
        latch {
            set closing [list edge [expr {-$rc / 2}] 0 [alcorn::latch::closing $cell] $clockslew]
            set open [alcorn::latch::openlevel $cell]
            # D takes the stored value while the latch is closed, so the
            # cycle writes it over the other one; the clear clears a 1
            if {$pin eq $data} {
                set written [list [list $turn [expr {$stored ? "rise" : "fall"}] $fast]]
                set sources [list [list $clock $open [cycle $open $fast] [list $closing]] \
                    [list $data [expr {!$stored}] $written [list $moving]]]
                if {$clear ne {}} {
                    lappend sources [list $clear 1 {} {}]
                }
                set iq $stored
            } else {
                set sources [list [list $clock $open [cycle $open $fast] [list $closing]] [list $data 1 {} {}] \
                    [list $clear 1 [list [list $turn fall $fast]] [list $moving]]]
                set iq 0
            }
            if {[dict get $table rule] eq "latch_setup"} {
                set trigger [list $pin $edge]
            }
        }
        default {
            if {[dict exists $table related]} {
                # preset and clear low through the cycle; the clear rises
                # in the clock's place and the preset moves
                set related [dict get $table related]
                set sources [list [list $clock 0 [cycle 0 $fast] {}] [list $data 0 {} {}] \
                    [list $related 0 {} [list $clocking]] [list $pin 0 {} [list $moving]]]
                set trigger [expr {[dict get $table rule] eq "latch_setup" ? [list $pin $edge] : [list $related rise]}]
                set iq 1
            } elseif {$history eq "asserted"} {
                # From the operating point with CLK low and D at the other
                # value, stored, the pin clears (sets) Q. It is the only
                # preparing edge, and no clock edge follows it.
                if {$pin ni [list $clear $preset]} {
                    alcorn::fail "check deck: [dict get $table type] of $pin has no asserted history"
                }
                set forced [expr {$pin eq $preset}]
                set sources [list [list $clock 0 {} [list $clocking]] [list $data [expr {!$forced}] {} {}] \
                    [list $pin 1 [list [list $turn fall $fast]] [list $moving]]]
                if {$pin ne $clear} {
                    lappend sources [list $clear 1 {} {}]
                }
                set iq [expr {!$forced}]
                set cycled $pin
            } elseif {$pin eq $preset} {
                # the cycle stores the low D and the preset sets Q over it
                set sources [list [list $clock 0 [cycle 0 $fast] [list $clocking]] [list $data 0 {} {}] \
                    [list $clear 0 $release {}] [list $pin 1 [list [list $turn fall $fast]] [list $moving]]]
                set iq 1
            } elseif {$pin eq $clear} {
                # the cycle stores the high D and the clear clears it
                set sources [list [list $clock 0 [cycle 0 $fast] [list $clocking]] [list $data 1 {} {}] \
                    [list $clear 1 [list [list $turn fall $fast]] [list $moving]]]
                set iq 0
            } else {
                # The mux output follows the pin, or inverts it in an
                # inverted view. The cycle clocks the stored value in, and
                # the mux takes its trial level while the clock is high.
                set inverted [dict get $table inverted]
                set pinedge [list apply {{inverted dir} {
                    expr {!$inverted ? $dir : $dir eq "rise" ? "fall" : "rise"}
                }} $inverted]
                set start [expr {[{*}$pinedge $edge] eq "rise" ? 0 : 1}]
                set dataedges {}
                if {$start != $stored} {
                    lappend dataedges [list $turn [{*}$pinedge [expr {$start ? "rise" : "fall"}]] $fast]
                }
                set sources [list [list $clock 0 [cycle 0 $fast] [list $clocking]] \
                    [list $pin [expr {$stored != $inverted}] $dataedges [list $moving]] [list $clear 0 $release {}]]
                foreach {other level} [dict get $table held] {
                    lappend sources [list $other $level {} {}]
                }
                set iq $stored
            }
        }
    }
    return [finish $sources $cycled $history [dict create trigger $trigger \
        width [expr {[dict get $cell group] eq "clockgate"}] iq $iq clock $cycled]]
}

# The histories that the check runs a table in: a flip-flop's clear or
# preset may also be asserted with the clock stopped low before its
# recovery or removal
proc alcorn::recheck::histories {cell table} {
    if {[dict get $cell group] eq "ff" && ![dict exists $table related]
            && [dict get $table pin] in [list [dict get $cell clear] [dict get $cell preset]]
            && [dict get $table type] in {recovery_rising removal_rising}} {
        return {clocked rest asserted}
    }
    return {clocked rest}
}

# The check's own clock cycle: the clock leaves its trial level, storing
# the value, and returns as the last preparing edge
proc alcorn::recheck::cycle {level fast} {
    variable leave
    variable return
    set dirs [expr {$level ? {fall rise} : {rise fall}}]
    return [list [list $leave [lindex $dirs 0] $fast] [list $return [lindex $dirs 1] $fast]]
}

# From rest every source starts at the level that its preparing edges
# leave, and has none of them.
proc alcorn::recheck::finish {sources clock history planned} {
    if {$history ni {clocked rest asserted}} {
        alcorn::fail "check deck: history must be clocked, rest or asserted, not '$history'"
    }
    set level {}
    set result [lmap source $sources {
        lassign $source pin start preparing trial
        set final $start
        foreach edge $preparing {
            set final [expr {[lindex $edge 1] eq "rise"}]
        }
        if {$pin eq $clock} {
            set level $final
        }
        expr {$history eq "rest" ? [list $pin $final {} $trial] : $source}
    }]
    dict set planned sources $result
    dict set planned level $level
    dict set planned history $history
    return $planned
}

# The clocked history: the clock's last preparing ramp ends exactly
# QUIET before the first trial ramp, and no other preparing ramp ends
# after it unless it starts after it, as D does where the clock's return
# would store it. The rest history starts its first trial ramp LEAD after
# the operating point. Returns that start. A deck may be built with
# another quiet time, BUILT, which the guard on the written deck refuses.
proc alcorn::recheck::first {title sources clock history {built {}}} {
    variable lead
    set gap [expr {$built eq {} ? $alcorn::recheck::quiet : $built}]
    if {$history eq "rest"} {
        foreach source $sources {
            if {[lindex $source 2] ne {}} {
                alcorn::fail "$title: a preparing edge of [lindex $source 0] in a rest deck"
            }
        }
        return $lead
    }
    set index [lsearch -index 0 $sources $clock]
    set edges [lindex $sources $index 2]
    if {$index < 0 || $edges eq {}} {
        alcorn::fail "$title: the clock $clock has no preparing edge"
    }
    lassign [lindex $edges end] begin dir slew
    set end [expr {$begin + [alcorn::char::ramp $slew]}]
    foreach source $sources {
        if {[lindex $source 0] eq $clock} continue
        foreach edge [lindex $source 2] {
            lassign $edge begin dir slew
            if {$begin + [alcorn::char::ramp $slew] > $end + 1e-15 && $begin < $end} {
                alcorn::fail "$title: a preparing edge of [lindex $source 0] overlaps the last edge of the clock $clock"
            }
        }
    }
    return [expr {$end + $gap}]
}

# The quiet time of a clocked deck as written, at offsets LOW and HIGH:
# from the end of the clock's last preparing ramp to the first trial
# ramp, read back from the deck's PWL sources. It must be exactly QUIET;
# times are written with twelve digits, so a femtosecond covers the
# rounding.
proc alcorn::recheck::guard {title deck sources clock low high} {
    variable quiet
    foreach off [list $low $high] {
        set end {}
        set first {}
        foreach source $sources {
            lassign $source pin start preparing trial
            if {![regexp -line "^V$pin $pin 0 PWL\\((.*)\\)\$" $deck -> text]} {
                alcorn::fail "$title: no source of $pin in the deck"
            }
            set times [lmap {time value} $text {
                expr [string map [list off ($off)] [string trim $time "{}"]]
            }]
            set k 0
            foreach {start stop} [lrange $times 1 end] {
                if {$k < [llength $preparing]} {
                    if {$pin eq $clock} {
                        set end $stop
                    }
                } elseif {$first eq {} || $start < $first} {
                    set first $start
                }
                incr k
            }
        }
        if {$end eq {} || $first eq {}} {
            alcorn::fail "$title: no preparing edge of $clock or no trial ramp"
        }
        set gap [expr {$first - $end}]
        if {abs($gap - $quiet) > 1e-15} {
            alcorn::fail [format "%s: %.4f ns of quiet time after the last edge of %s at offset %.4f ns, not %.4g ns" \
                $title [expr {$gap * 1e9}] $clock [expr {$off * 1e9}] [expr {$quiet * 1e9}]]
        }
    }
}

# A deck for every offset from LOW to HIGH. The clock edge tc moves with
# the offset, so that the first trial ramp starts at the same time at
# every offset, and the stop lies REST after the latest trial ramp of
# the range.
proc alcorn::recheck::deck {ctx table pinslew clockslew low high {history clocked} {quiet {}}} {
    variable rest
    if {$low > $high} {
        alcorn::fail "check deck: offset range $low to $high is empty"
    }
    set cell [dict get $ctx cell]
    set title "[dict get $cell name] [dict get $table type] [dict get $table pin] [dict get $table edge], slews [format %.6g $pinslew] [format %.6g $clockslew], $history"
    set planned [sources $ctx $table $pinslew $clockslew $history]
    set relative [dict get $planned sources]
    set clock [dict get $planned clock]
    set start [first $title $relative $clock $history $quiet]

    # tc = start + max over the trial items of -(base + sign off)
    set constant {}
    set terms {}
    foreach source $relative {
        foreach item [lindex $source 3] {
            lassign $item kind base sign
            if {$sign == 0} {
                set constant [expr {$constant eq {} ? -$base : max($constant, -$base)}]
            } else {
                lappend terms [format "(%s%s%soff)" [stamp [expr {-$base}]] [expr {$sign > 0 ? "-" : "+"}] 1*]
            }
        }
    }
    set expression [stamp $constant]
    foreach term $terms {
        set expression "max($expression,$term)"
    }
    set tc "[stamp $start]+$expression"
    set last {}
    foreach off [list $low $high] {
        lassign [span $relative $off] first end
        set at [expr {$start - $first + $end}]
        set last [expr {$last eq {} ? $at : max($last, $at)}]
    }
    set placed [place $relative $tc]
    set built [build $ctx $title $placed [expr {$last + $rest}] [expr {$start - 1e-12}] \
        [lindex [dict get $cell outputs] 0] [dict get $planned trigger] [dict get $planned width] $low $history \
        [dict get $planned level] [dict get $planned iq]]
    if {$history in {clocked asserted}} {
        guard $title [dict get $built deck] $placed $clock $low $high
    }
    dict set built tc $tc
    dict set built sources $placed
    return $built
}

# PULSE DECKS
# A high or low clock pulse must store D, an enable pulse must pass D to
# Q, and a low clear or preset pulse must clear (set) Q for good. A high
# CLK pulse through an open clock gate must come out whole on GCLK, and a
# low one must let GATE in for the next rise. The pulse leaves its level
# exactly QUIET after the clock's last preparing ramp (LEAD after the
# operating point at rest) and is off wide; HIGH is the widest pulse of
# the job.
proc alcorn::recheck::pulsedeck {ctx pin level slew low high {side {}} {history clocked} {quiet {}}} {
    variable rest
    variable turn
    variable after
    set cell [dict get $ctx cell]
    set fast [dict get $ctx fast]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set preset [expr {$pin eq [dict get $cell preset]}]
    set latch [expr {[dict get $cell group] eq "latch"}]
    set gate [expr {[dict get $cell group] eq "clockgate"}]
    set r [alcorn::char::ramp $slew]
    set release [list [list 0.1e-9 rise $fast]]
    set datastart 0
    set dataedges {}
    set rule removal
    set trigger {}

    # A pulse of the clock itself shows only a D that moved after the
    # cycle's last edge, because that edge stores D.
    if {$gate && $level eq "low"} {
        # GATE low is latched, then rises while CLK is high
        set clockstart 1
        set dataedges [list [list $after rise $fast]]
        set rule flipflop
        set trigger [list $clock rise]
        set iq 0
    } elseif {$gate} {
        # GATE high throughout; GCLK must give the whole pulse
        set clockstart 0
        set datastart 1
        set rule gated_pulse
        set trigger [list $clock rise]
        set iq 1
    } elseif {$latch && $pin eq $clock} {
        # the latch stores 0 and closes, then D rises
        set clockstart [expr {![alcorn::latch::openlevel $cell]}]
        set dataedges [list [list $after rise $fast]]
        set rule flipflop
        set trigger [list $clock [dict get $cell opening]]
        set iq 0
    } elseif {$latch} {
        # the latch takes 1 once its clear is released, closes, and D falls
        set clockstart [expr {![alcorn::latch::openlevel $cell]}]
        set datastart 1
        set dataedges [list [list $after fall $fast]]
        set iq 1
    } elseif {$pin eq $clock} {
        # a high pulse stores a D that rose while CLK was high before it,
        # a low pulse one that rose after the cycle's rise
        set clockstart [expr {$level eq "low"}]
        set dataedges [list [list [expr {$clockstart ? $after : $turn}] rise $fast]]
        set rule flipflop
        set trigger [list $clock rise]
        set iq 0
    } else {
        # Q is clocked to 1 (0 before a preset pulse), then D takes the
        # side state
        set clockstart [expr {[dict exists $side $clock] && [dict get $side $clock]}]
        set datastart [expr {!$preset}]
        set iq [expr {!$preset}]
        if {[dict exists $side $data] && [dict get $side $data] == $preset} {
            set dataedges [list [list [expr {$clockstart ? $after : $turn}] [expr {$preset ? "rise" : "fall"}] $fast]]
        }
    }
    set relative [list [list $clock $clockstart [cycle $clockstart $fast] {}] [list $data $datastart $dataedges {}]]
    if {$clear ne {}} {
        lappend relative [list $clear 0 $release {}]
    }
    if {$preset} {
        lappend relative [list $pin 1 {} {}]
    }

    # the pulsed pin keeps its preparing edges
    set index [lsearch -index 0 $relative $pin]
    lset relative $index 3 [list [list pulse 0.0 $slew]]
    set title "[dict get $cell name] min_pulse_width $pin $level [join $side], slew [format %.6g $slew], $history"
    set planned [finish $relative $clock $history [dict create iq $iq]]
    set relative [dict get $planned sources]
    set begin [first $title $relative $clock $history $quiet]
    set placed [place $relative $begin]
    if {$rule in {flipflop gated_pulse}} {
        set from [expr {$begin - 1e-12}]
        set stop [expr {$begin + $high + $r + $rest}]
    } else {
        set from [expr {$begin + $high + $r + 1e-9}]
        set stop [expr {$from + $rest}]
    }
    set built [build $ctx $title $placed $stop $from [lindex [dict get $cell outputs] 0] $trigger 0 $low \
        $history [dict get $planned level] $iq]
    if {$history eq "clocked"} {
        guard $title [dict get $built deck] $placed $clock $low $high
    }
    dict set built rule $rule
    dict set built rail $preset
    dict set built sources $placed
    return $built
}

# JOBS
# One ngspice process per job and history, run by 'bin/alcorn trial'
# from time zero with no saved state. Every job first runs its own
# relaxed trial; a decide job then runs the trials 5 ps (the verify
# margin) to either side of the model value, a bisect job bisects around
# it to TOLERANCE. Both kinds of one pair use the same deck, whose range
# covers the bisection's widenings.
proc alcorn::recheck::range {model relaxed {least {}}} {
    variable half
    variable reach
    set margin $alcorn::verify::margin
    set bracket [alcorn::bisect::around $model $half]
    if {$least ne {}} {
        lset bracket 0 [expr {max($least, [lindex $bracket 0])}]
    }
    set low [expr {min($relaxed, $model - $margin, [lindex $bracket 0] - $reach)}]
    if {$least ne {}} {
        set low [expr {max($least, $low)}]
    }
    set high [expr {max($relaxed, $model + $margin, [lindex $bracket 1] + $reach)}]
    return [list $bracket $low $high]
}

proc alcorn::recheck::settings {ctx built kind model relaxed bracket low high rule expect rail} {
    variable tolerance
    set margin $alcorn::verify::margin
    set round {apply {{value} {expr {double([format %.9g $value])}}}}
    foreach name {model relaxed low high} {
        set $name [{*}$round [set $name]]
    }
    set bracket [lmap value $bracket {{*}$round $value}]
    set settings [dict create mode $kind saved 0 rule $rule expect $expect rail $rail vdd [dict get $ctx vdd] \
        offset $relaxed passing high low $low high $high stop [dict get $built stop] commands [dict get $built commands]]
    if {[dict exists $built start] && [dict get $built start] ne {}} {
        dict set settings start [dict get $built start]
    }
    switch -- $kind {
        decide {
            dict set settings trials [list [{*}$round [expr {$model + $margin}]] [{*}$round [expr {$model - $margin}]]]
        }
        bisect {
            dict set settings bracket $bracket
            dict set settings tolerance $tolerance
        }
        default {
            alcorn::fail "check job: unknown kind '$kind'"
        }
    }
    return $settings
}

proc alcorn::recheck::job {dir deck settings} {
    return [alcorn::char::job $dir $deck "tclsh [alcorn::path bin alcorn] trial ." [dict create job.tcl $settings]]
}

# A constraint job at a pair {pinslew clockslew} in ns, MODEL in ns
proc alcorn::recheck::constraintjob {ctx table pair model kind dir {history clocked}} {
    lassign $pair pinslew clockslew
    set sp [expr {$pinslew * 1e-9}]
    set sc [expr {$clockslew * 1e-9}]
    set value [expr {$model * 1e-9}]
    set relaxed [alcorn::constraint::relaxed $sp $sc]
    lassign [range $value $relaxed] bracket low high
    set built [deck $ctx $table $sp $sc $low $high $history]
    set settings [settings $ctx $built $kind $value $relaxed $bracket $low $high \
        [dict get $table rule] [dict get $table expect] [alcorn::constraint::rail $table]]
    return [job $dir [dict get $built deck] $settings]
}

# A pulse-width job at SLEW in ns, MODEL in ns. Widths stay above 1 ps.
proc alcorn::recheck::pulsejob {ctx pin level side slew model kind dir {history clocked}} {
    set s [expr {$slew * 1e-9}]
    set value [expr {$model * 1e-9}]
    set relaxed [expr {1e-9 + [alcorn::char::ramp $s]}]
    lassign [range $value $relaxed 1e-12] bracket low high
    set built [pulsedeck $ctx $pin $level $s $low $high $side $history]
    set settings [settings $ctx $built $kind $value $relaxed $bracket $low $high \
        [dict get $built rule] 1 [dict get $built rail]]
    return [job $dir [dict get $built deck] $settings]
}

# A pulse-width table of PIN at LEVEL as the writer lays it out: its
# template's slews and its values
proc alcorn::recheck::pulsetable {text source cellname pin level} {
    set start [string first "\n  cell ($cellname) \{" $text]
    if {$start < 0} {
        alcorn::fail "$source: no cell $cellname"
    }
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    set group [expr {$level eq "high" ? "rise_constraint" : "fall_constraint"}]
    set pattern [string cat {\n    pin \(} $pin {\) \{[^\n]*\n(?:(?!    \}\n).)*?timing_type : min_pulse_width;(.*?)\n      \}}]
    if {![regexp $pattern $body -> timing]
        || ![regexp [string cat $group {\s*\((\w+)\)\s*\{\s*values \("([^"]*)"\);}] $timing -> template values]} {
        alcorn::fail "$source: no $group of the min_pulse_width of $cellname $pin"
    }
    if {![regexp [string cat {lu_table_template \(} $template {\) \{[^\}]*?index_1 \("([^"]*)"\);}] $text -> index]} {
        alcorn::fail "$source: no index_1 of template $template"
    }
    set slews [lmap word [split $index ,] {string trim $word}]
    set values [lmap word [split $values ,] {string trim $word}]
    if {[llength $slews] < 2 || [llength $slews] != [llength $values]} {
        alcorn::fail "$source: $cellname $pin $group has [llength $values] values on [llength $slews] slews"
    }
    foreach number [concat $slews $values] {
        if {![string is double -strict $number]} {
            alcorn::fail "$source: '$number' in the $group of $cellname $pin is not a number"
        }
    }
    return [list $slews $values]
}

# The library's pulse widths at the given slews, straight between the
# table's points as OpenSTA would take them
proc alcorn::recheck::ownpulses {library cellname tables slews} {
    set text [alcorn::readfile $library]
    set result {}
    dict for {name table} $tables {
        if {![dict exists $slews $name]} {
            alcorn::fail "$library: no slews to read the $name table at"
        }
        lassign [pulsetable $text $library $cellname [dict get $table pin] [dict get $table level]] index values
        foreach slew [dict get $slews $name] {
            if {$slew < [lindex $index 0] || $slew > [lindex $index end]} {
                alcorn::fail "$library: slew $slew lies outside the $name table"
            }
            # a second axis of one entry makes the table lookup straight
            dict set result $name $slew [alcorn::interp::bilinear $index {0} [lmap value $values {list $value}] $slew 0]
        }
    }
    return $result
}

# PULSE TABLES
# Every min_pulse_width table of the cell by PIN_LEVEL: its pin, level
# and side states (every state where the arc names sides)
proc alcorn::recheck::pulsetables {ctx} {
    set cell [dict get $ctx cell]
    set result {}
    foreach arc [alcorn::cell::arcs $cell min_pulse_width] {
        set sides [expr {[dict exists $arc sides] ? [alcorn::char::sides $ctx] : [list {}]}]
        foreach level [dict get $arc levels] {
            dict set result [dict get $arc pin]_$level [dict create pin [dict get $arc pin] level $level sides $sides]
        }
    }
    return $result
}

# OpenSTA checks pulse widths on clock pins only, so every pulsed pin,
# an asynchronous one too, gets a clock of its own. The width it then
# requires is the library's table at that clock's transition.
proc alcorn::recheck::pulsescript {library tables slews} {
    set lines [list "read_liberty $library" "read_verilog one.v" "link_design one"]
    set pins [lsort -unique [lmap {name table} $tables {dict get $table pin}]]
    foreach pin $pins {
        lappend lines "create_clock -name $pin -period 20 \[get_ports $pin\]"
    }
    dict for {name table} $tables {
        foreach slew [dict get $slews $name] {
            lappend lines "puts \"@@pulse $name $slew\""
            foreach pin $pins {
                lappend lines "set_clock_transition $slew \[get_clocks $pin\]"
            }
            lappend lines "report_check_types -min_pulse_width -verbose -max_count 100 -digits 6"
        }
    }
    lappend lines exit
    return [join $lines \n]
}

# Required widths in ns by table and slew
proc alcorn::recheck::parsepulses {text source tables} {
    set result {}
    set name {}
    set pin {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^@@pulse (\S+) (\S+)$} $line -> name slew]} {
            if {![dict exists $tables $name]} {
                alcorn::fail "$source:$number: no pulse-width table $name"
            }
            set pin {}
        } elseif {[regexp {^Pin: dut/(\S+)$} $line -> pin]} {
            if {$name eq {}} {
                alcorn::fail "$source:$number: a pin before its slew"
            }
        } elseif {[regexp {^\s*(\S+)\s+required pulse width \((high|low)\)\s*$} $line -> value level]} {
            if {$pin eq {}} {
                alcorn::fail "$source:$number: a pulse width before its pin"
            }
            if {![string is double -strict $value]} {
                alcorn::fail "$source:$number: '$value' is not a number"
            }
            if {[dict get $tables $name pin] eq $pin && [dict get $tables $name level] eq $level} {
                if {[dict exists $result $name $slew]} {
                    alcorn::fail "$source:$number: a second $level pulse width of $pin at $slew"
                }
                dict set result $name $slew $value
            }
            set pin {}
        } elseif {[regexp {^(Error|Warning)} $line]} {
            alcorn::fail "$source:$number: OpenSTA: $line"
        }
    }
    return $result
}

# OpenSTA times no pulse width on the clock pin of an integrated clock
# gate (the kit's library shows the same), so for a clock gate the table
# is read from the library and interpolated along its slews here.
proc alcorn::recheck::modelpulses {library cell tables slews dir} {
    if {[dict get $cell group] eq "clockgate"} {
        return [ownpulses $library [dict get $cell name] $tables $slews]
    }
    set log [alcorn::verify::sta $cell $dir pulses [pulsescript [file normalize $library] $tables $slews]]
    set values [parsepulses [alcorn::readfile $log] $log $tables]
    dict for {name list} $slews {
        foreach slew $list {
            if {![dict exists $values $name $slew]} {
                alcorn::fail "$log: OpenSTA gave no pulse width of $name at $slew"
            }
        }
    }
    return $values
}

# DECISIONS
# OUTCOMES holds per point the {passing failing} outcomes of each view.
# The passing trial passes where it passes in every view, the failing
# trial fails where it fails in any. The first point is bisected for the
# report's figure, and so is the first miss on each side: side passing
# where the passing trial failed, side failing where only the failing
# trial passed. Every other miss is listed. EVERY bisects all points.
proc alcorn::recheck::plan {outcomes {every 0}} {
    set verdicts {}
    set decisions {}
    set sides {}
    set bisect {}
    set taken {}
    set k 0
    foreach views $outcomes {
        set decision [alcorn::verify::joined $views]
        set verdict [alcorn::verify::decide {*}$decision]
        set side {}
        if {$verdict eq "miss"} {
            set side [expr {[lindex $decision 0] eq "fail" ? "passing" : "failing"}]
        }
        if {$k == 0 || $every || ($side ne {} && $side ni $taken)} {
            lappend bisect $k
            if {$side ne {}} {
                lappend taken $side
            }
        }
        lappend verdicts $verdict
        lappend decisions $decision
        lappend sides $side
        incr k
    }
    set listed [lmap k [lsearch -all -exact $verdicts miss] {expr {$k in $bisect ? [continue] : $k}}]
    return [dict create verdicts $verdicts decisions $decisions sides $sides bisect $bisect listed $listed]
}

# The listed misses of a plan, each as its point in ns and the outcomes of
# its passing and failing trials
proc alcorn::recheck::listed {plan points} {
    set entries [lmap k [dict get $plan listed] {
        format "%s ns: %s" [join [lindex $points $k] {, }] [join [lindex [dict get $plan decisions] $k] {, }]
    }]
    return [expr {$entries eq {} ? "none" : [join $entries {; }]}]
}

# The report row of one table from its plan and its bisected figures
# {point error model direct}
proc alcorn::recheck::row {label plan points figures} {
    set within [llength [lsearch -all -exact [dict get $plan verdicts] within]]
    set verdict [expr {$within == [llength $points] ? "pass" : "FAIL"}]
    lassign [alcorn::verify::largest $figures] point error model direct each
    set histories [join [lmap history {clocked rest asserted} {
        if {[dict exists $each $history]} {
            format %.4f [dict get $each $history]
        } elseif {$history eq "asserted"} {
            continue
        } else {
            string cat -
        }
    }] {, }]
    return [format "| %s | %d | %d | %s | %s ns | %.4f | %.4f | %s | %+.1f ps | %s |" $label [llength $points] $within \
        [listed $plan $points] [join $point {, }] $model $direct $histories $error $verdict]
}
