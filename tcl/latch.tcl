namespace eval alcorn::latch {}

# EVENT DECKS
# Two measured events in one transient per load. Each event is
# {related relatededge count edge begin end}: the delay from the related
# pin's COUNT-th edge to the output's first EDGE after it, the output's
# transition, and the supply charge from BEGIN to END.
proc alcorn::latch::eventdeck {ctx title sources events stop loads} {
    set output [lindex [dict get $ctx cell outputs] 0]
    set control [alcorn::char::loadruns $ctx $loads $stop [list apply {{ctx output events index} {
        set lines {}
        set k 1
        foreach event $events {
            lassign $event related relatededge count edge begin end
            lappend lines {*}[alcorn::char::edgemeasures $ctx $related $relatededge $count $output $edge $index] \
                [format "meas tran c${k}_$index integ i(VVDD) from=%.6g to=%.6g" $begin $end] \
                [format "meas tran s${k}_$index find i(VVDD) at=%.6g" [expr {$end - 1e-12}]]
            incr k
        }
        return $lines
    }} $ctx $output $events]]
    lappend control {*}[alcorn::char::settle $stop]
    return [alcorn::char::deck $ctx $title $sources [alcorn::char::loads $ctx [lindex $loads 0]] $control]
}

# The enable's level while the latch is open, and the edge that closes it
proc alcorn::latch::openlevel {cell} {
    return [expr {[dict get $cell opening] eq "rise"}]
}

proc alcorn::latch::closing {cell} {
    return [expr {[dict get $cell opening] eq "rise" ? "fall" : "rise"}]
}

# A clear held inactive, where the cell has one
proc alcorn::latch::held {ctx} {
    set clear [dict get $ctx cell clear]
    if {$clear eq {}} {
        return {}
    }
    return [list [alcorn::char::pwl $clear $clear 1 {} [dict get $ctx vdd]]]
}

# ENABLE TO OUTPUT
# The latch closes early, D rises while it is closed, and the enable
# opens (Q rises); it closes again, D falls, and it opens (Q falls).
proc alcorn::latch::enableevents {ctx slew} {
    variable ::alcorn::char::settle
    set cell [dict get $ctx cell]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set fast [dict get $ctx fast]
    set vdd [dict get $ctx vdd]
    set opening [dict get $cell opening]
    set closing [closing $cell]
    set r [alcorn::char::ramp $slew]
    set rise1 [alcorn::char::rested [list [list 0.3e-9 $closing $fast] [list 0.8e-9 rise $fast]]]
    set fall1 [expr {$rise1 + $r + $settle}]
    set dchange [expr {$fall1 + $r + 1e-9}]
    set rise2 [alcorn::char::rested [list [list $fall1 $closing $slew] [list $dchange fall $fast]]]
    set stop [expr {$rise2 + $r + $settle}]
    set sources [list \
        [alcorn::char::pwl $clock $clock [openlevel $cell] [list [list 0.3e-9 $closing $fast] [list $rise1 $opening $slew] \
            [list $fall1 $closing $slew] [list $rise2 $opening $slew]] $vdd] \
        [alcorn::char::pwl $data $data 0 [list [list 0.8e-9 rise $fast] [list $dchange fall $fast]] $vdd] \
        {*}[held $ctx]]
    set events [list [list $clock $opening 1 rise $rise1 $fall1] [list $clock $opening 2 fall $rise2 $stop]]
    return [list $sources $events $stop]
}

# ONE PIN TOGGLED
# The pin marked move in LEVELS rises at 0.5 ns and, once the output has
# settled, falls; the others hold their levels. The pins keep their order.
proc alcorn::latch::toggle {ctx slew levels} {
    variable ::alcorn::char::settle
    set r [alcorn::char::ramp $slew]
    set rise 0.5e-9
    set fall [expr {$rise + $r + $settle}]
    set stop [expr {$fall + $r + $settle}]
    set vdd [dict get $ctx vdd]
    set sources {}
    foreach {pin level} $levels {
        if {$level eq "move"} {
            set moving $pin
            lappend sources [alcorn::char::pwl $pin $pin 0 [list [list $rise rise $slew] [list $fall fall $slew]] $vdd]
        } else {
            lappend sources [alcorn::char::pwl $pin $pin $level {} $vdd]
        }
    }
    set events [list [list $moving rise 1 rise $rise $fall] [list $moving fall 1 fall $fall $stop]]
    return [list $sources $events $stop]
}

# DATA TO OUTPUT
# The latch stays open, its clear held high.
proc alcorn::latch::dataevents {ctx slew} {
    set cell [dict get $ctx cell]
    set clear [dict get $cell clear]
    return [toggle $ctx $slew [list [dict get $cell clock] [openlevel $cell] [dict get $cell data] move \
        {*}[expr {$clear eq {} ? {} : [list $clear 1]}]]]
}

# CLOCK TO GATED CLOCK
# GATE stays high, so the latch passes it while CLK is low.
proc alcorn::latch::gateevents {ctx slew} {
    set cell [dict get $ctx cell]
    return [toggle $ctx $slew [list [dict get $cell clock] move [dict get $cell data] 1]]
}

# RELEASE OF THE CLEAR
# The latch is open with D high and the clear low, so Q is held at 0 from
# the start; the clear rises and Q follows D.
proc alcorn::latch::releaseevents {ctx slew} {
    variable ::alcorn::char::settle
    set cell [dict get $ctx cell]
    set clear [dict get $cell clear]
    set rise 0.5e-9
    set stop [expr {$rise + [alcorn::char::ramp $slew] + $settle}]
    set vdd [dict get $ctx vdd]
    set sources [list [alcorn::char::pwl [dict get $cell clock] [dict get $cell clock] [openlevel $cell] {} $vdd] \
        [alcorn::char::pwl [dict get $cell data] [dict get $cell data] 1 {} $vdd] \
        [alcorn::char::pwl $clear $clear 0 [list [list $rise rise $slew]] $vdd]]
    return [list $sources [list [list $clear rise 1 rise $rise $stop]] $stop]
}

# The state of the release arc, as a when condition and its SDF form
proc alcorn::latch::releasewhen {cell} {
    set data [dict get $cell data]
    set clock [dict get $cell clock]
    set open [openlevel $cell]
    return [list "$data&[expr {$open ? {} : {!}}]$clock" "$data == 1'b1 && $clock == 1'b$open"]
}

# The delay decks of a latch (enable, data, and the release of its clear
# where it has one) or a clock gate (gate), each with the pin its arcs
# start from
proc alcorn::latch::kinds {cell} {
    if {[dict get $cell group] eq "clockgate"} {
        return [list gate [dict get $cell clock]]
    }
    set result [list enable [dict get $cell clock] data [dict get $cell data]]
    if {[dict get $cell clear] ne {}} {
        lappend result release [dict get $cell clear]
    }
    return $result
}

# The output edges that the deck of KIND measures, in its order
proc alcorn::latch::edges {ctx kind} {
    lassign [${kind}events $ctx [dict get $ctx fast]] sources events
    return [lmap event $events {lindex $event 3}]
}

proc alcorn::latch::deck {ctx kind slew loads} {
    lassign [${kind}events $ctx $slew] sources events stop
    set related [lindex $events 0 0]
    return [eventdeck $ctx "[dict get $ctx cell name] $related to output, slew $slew" $sources $events $stop $loads]
}

# One deck per slew and kind (enable, data), looping over the loads
proc alcorn::latch::jobs {ctx kind} {
    lassign [dict get $ctx grids delay] slews loads
    set dirs {}
    set index 0
    foreach slew $slews {
        set text [deck $ctx $kind [expr {$slew * 1e-9}] [lmap load $loads {expr {$load * 1e-12}}]]
        lappend dirs [alcorn::char::batch [file join [dict get $ctx dir] $kind s$index] $text]
        incr index
    }
    return $dirs
}

# Delay and transition rows in ns, energy in pJ. The rising output takes
# its load's charge from the supply, which the energy leaves out.
proc alcorn::latch::results {ctx kind} {
    lassign [dict get $ctx grids delay] slews loads
    set output [lindex [dict get $ctx cell outputs] 0]
    set tables {}
    set i 0
    foreach slew $slews {
        set dir [file join [dict get $ctx dir] $kind s$i]
        set figures [alcorn::char::figures $dir]
        lassign [${kind}events $ctx [expr {$slew * 1e-9}]] sources events
        set rows {}
        set j 0
        foreach load $loads {
            set k 1
            foreach event $events {
                lassign $event related relatededge count edge begin end
                foreach name [list d_${output}_$edge t_${output}_$edge] {
                    dict lappend rows $name [expr {[alcorn::char::figure $figures ${name}_$j $dir] * 1e9}]
                }
                set charged [expr {$edge eq "rise" ? $load * 1e-12 : 0.0}]
                set energy [alcorn::char::energy $ctx [alcorn::char::figure $figures c${k}_$j $dir] \
                    [alcorn::char::figure $figures s${k}_$j $dir] [expr {$end - $begin}] $charged]
                dict lappend rows e_${output}_$edge [expr {$energy * 1e12}]
                incr k
            }
            incr j
        }
        dict for {name row} $rows {
            dict lappend tables $name $row
        }
        incr i
    }
    return $tables
}

# CLEAR TO OUTPUT
# The open latch stores 1, the enable and D take the side state, and the
# clear falls once they have rested. An open latch with D low has nothing left to clear,
# so that side state is not offered.
proc alcorn::latch::cleardeck {ctx side slew loads} {
    variable ::alcorn::char::settle
    set cell [dict get $ctx cell]
    set vdd [dict get $ctx vdd]
    set fast [dict get $ctx fast]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set output [lindex [dict get $cell outputs] 0]
    set open [openlevel $cell]
    set clockedges [expr {[dict get $side $clock] == $open ? {} : [list [list 0.5e-9 [closing $cell] $fast]]}]
    set dataedges [expr {[dict get $side $data] ? {} : [list [list 1e-9 fall $fast]]}]
    set start [alcorn::char::rested [concat $clockedges $dataedges]]
    set stop [expr {$start + [alcorn::char::ramp $slew] + $settle}]
    set sources [list [alcorn::char::pwl $clock $clock $open $clockedges $vdd] \
        [alcorn::char::pwl $data $data 1 $dataedges $vdd] \
        [alcorn::char::pwl $clear $clear 1 [list [list $start fall $slew]] $vdd]]
    set control [alcorn::char::loadruns $ctx $loads $stop [list apply {{ctx clear output start stop index} {
        concat [alcorn::char::edgemeasures $ctx $clear fall 1 $output fall $index] \
            [list [format "meas tran c_$index integ i(VVDD) from=%.6g to=%.6g" $start $stop] \
                [format "meas tran s_$index find i(VVDD) at=%.6g" [expr {$stop - 1e-12}]]]
    }} $ctx $clear $output $start $stop]]
    lappend control {*}[alcorn::char::settle $stop]
    set title "[dict get $cell name] $clear to output, side [join $side], slew $slew"
    return [list [alcorn::char::deck $ctx $title $sources [alcorn::char::loads $ctx [lindex $loads 0]] $control] \
        [expr {$stop - $start}]]
}
