namespace eval alcorn::power {}

# INPUT STATES
# Per input, the states of the other inputs and the stored value in
# which an edge of that input moves no output.
proc alcorn::power::quiet {cell pin} {
    if {[dict exists $cell quiet $pin]} {
        return [dict get $cell quiet $pin]
    }
    if {[dict get $cell group] eq "latch"} {
        return [latchquiet $cell $pin]
    }
    if {[dict get $cell group] eq "clockgate"} {
        return [gatequiet $cell $pin]
    }
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set result {}
    if {$pin eq $clock} {
        foreach {d r q} {0 1 0  1 1 1  0 0 0  1 0 0} {
            lappend result [dict create $data $d $clear $r IQ $q]
        }
    } elseif {$pin eq $data} {
        foreach {c r q} {0 1 0  0 1 1  1 1 0  1 1 1  0 0 0  1 0 0} {
            lappend result [dict create $clock $c $clear $r IQ $q]
        }
    } else {
        foreach {c d} {0 0  0 1  1 0  1 1} {
            lappend result [dict create $clock $c $data $d IQ 0]
        }
    }
    return $result
}

# A latch's enable moves nothing while D equals the stored value, its D
# moves nothing while the latch is closed, and its clear moves nothing
# while the closed latch holds 0. The clear, where there is one, is held
# inactive in the other pins' states.
proc alcorn::power::latchquiet {cell pin} {
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set closed [expr {![alcorn::latch::openlevel $cell]}]
    set held [expr {$clear eq {} ? {} : [list $clear 1]}]
    set result {}
    if {$pin eq $clock} {
        foreach q {0 1} {
            lappend result [dict create $data $q {*}$held IQ $q]
        }
    } elseif {$pin eq $data} {
        foreach q {0 1} {
            lappend result [dict create $clock $closed {*}$held IQ $q]
        }
    } elseif {$pin eq $clear && $clear ne {}} {
        lappend result [dict create $clock $closed IQ 0]
    } else {
        alcorn::fail "[dict get $cell name]: no quiet states of $pin"
    }
    return $result
}

# A clock gate's CLK moves nothing while the latched enable is 0, and its
# GATE moves no output while CLK is high, nor while CLK is low, when it
# moves only the latch inside.
proc alcorn::power::gatequiet {cell pin} {
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    if {$pin eq $clock} {
        return [list [dict create $data 0 IQ 0]]
    } elseif {$pin eq $data} {
        return [list [dict create $clock 0 IQ 0] [dict create $clock 1 IQ 0] [dict create $clock 1 IQ 1]]
    }
    alcorn::fail "[dict get $cell name]: no quiet states of $pin"
}

proc alcorn::power::statename {state} {
    return [join [lmap {pin level} $state {string cat $pin $level}] _]
}

# Edges that bring the cell into a state by 2.5 ns: RESET_B released at
# 0.1 ns unless it stays low, IQ stored by a clock edge at 0.5 ns, then D
# and CLK moved to their levels.
proc alcorn::power::prepare {ctx state {skip {}}} {
    set cell [dict get $ctx cell]
    if {[dict get $cell group] eq "latch"} {
        return [latchprepare $ctx $state]
    }
    if {[dict get $cell group] eq "clockgate"} {
        return [gateprepare $ctx $state]
    }
    set fast [dict get $ctx fast]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set q [dict get $state IQ]
    set r [expr {[dict exists $state $clear] ? [dict get $state $clear] : 1}]
    set c [expr {[dict exists $state $clock] ? [dict get $state $clock] : 0}]
    set d [expr {[dict exists $state $data] ? [dict get $state $data] : $q}]
    set clockedges {}
    set dataedges {}
    set clearedges {}
    set datastart $d
    if {$r} {
        lappend clearedges [list 0.1e-9 rise $fast]
        if {$q} {
            set datastart 1
            lappend clockedges [list 0.5e-9 rise $fast]
            if {!$c} {
                lappend clockedges [list 1.5e-9 fall $fast]
            }
            if {!$d} {
                lappend dataedges [list 2e-9 fall $fast]
            }
        } elseif {$c} {
            # a rising clock with D low stores the 0 that IQ asks for
            set datastart 0
            lappend clockedges [list 0.5e-9 rise $fast]
            if {$d} {
                lappend dataedges [list 2e-9 rise $fast]
            }
        }
    }
    set result [dict create \
        $clock [list [expr {$r ? 0 : $c}] $clockedges] \
        $data [list $datastart $dataedges] \
        $clear [list 0 $clearedges]]

    # the other inputs keep their held levels through the storing edge
    foreach pin [alcorn::cell::inputs $cell] {
        if {[dict exists $result $pin]} continue
        set level [expr {[dict exists $cell held $pin] ? [dict get $cell held $pin] : 0}]
        set edges {}
        if {[dict exists $state $pin] && [dict get $state $pin] != $level} {
            set edges [list [list 2.2e-9 [expr {$level ? "fall" : "rise"}] $fast]]
        }
        dict set result $pin [list $level $edges]
    }
    return $result
}

# A latch starts open with D at the stored value and its clear high,
# closes at 0.5 ns unless the state keeps it open, D moves to its level at
# 1 ns, and a clear the state asks for falls at 1.5 ns.
proc alcorn::power::latchprepare {ctx state} {
    set cell [dict get $ctx cell]
    set fast [dict get $ctx fast]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set open [alcorn::latch::openlevel $cell]
    set q [dict get $state IQ]
    set c [expr {[dict exists $state $clock] ? [dict get $state $clock] : !$open}]
    set d [expr {[dict exists $state $data] ? [dict get $state $data] : $q}]
    set r [expr {$clear ne {} && [dict exists $state $clear] ? [dict get $state $clear] : 1}]
    if {!$r && $q} {
        alcorn::fail "[dict get $cell name]: state [statename $state] cannot be held, as the clear forces 0"
    }
    if {$r && $c == $open && $d != $q} {
        alcorn::fail "[dict get $cell name]: state [statename $state] cannot be held, as the open latch passes D"
    }
    set start [expr {$r ? $q : $d}]
    set clockedges [expr {$c == $open ? {} : [list [list 0.5e-9 [alcorn::latch::closing $cell] $fast]]}]
    set dataedges [expr {$d == $start ? {} : [list [list 1e-9 [expr {$d ? "rise" : "fall"}] $fast]]}]
    set result [dict create $clock [list $open $clockedges] $data [list $start $dataedges]]
    if {$clear ne {}} {
        dict set result $clear [list 1 [expr {$r ? {} : [list [list 1.5e-9 fall $fast]]}]]
    }
    return $result
}

# A clock gate starts with CLK low and GATE at the value to latch; CLK
# rises at 0.5 ns where the state asks, and GATE then moves to its level
# at 1 ns.
proc alcorn::power::gateprepare {ctx state} {
    set cell [dict get $ctx cell]
    set fast [dict get $ctx fast]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set q [dict get $state IQ]
    set c [expr {[dict exists $state $clock] ? [dict get $state $clock] : 0}]
    set d [expr {[dict exists $state $data] ? [dict get $state $data] : $q}]
    if {!$c && $d != $q} {
        alcorn::fail "[dict get $cell name]: state [statename $state] cannot be held, as the latch passes GATE while CLK is low"
    }
    set clockedges [expr {$c ? [list [list 0.5e-9 rise $fast]] : {}}]
    set dataedges [expr {$d == $q ? {} : [list [list 1e-9 [expr {$d ? "rise" : "fall"}] $fast]]}]
    return [dict create $clock [list 0 $clockedges] $data [list $q $dataedges]]
}

# PASSIVE EDGES
# One deck per input and quiet state loops over the slews: after the
# preparing edges the input toggles at 3 ns and back 3 ns later, and the
# VDD charge of each edge and the input's own charge are integrated over
# the ramp and 1 ns after it.
proc alcorn::power::points {name start edges vdd} {
    regexp {PWL\((.*)\)$} [alcorn::char::pwl $name $name $start $edges $vdd] -> points
    return $points
}

proc alcorn::power::passivedeck {ctx pin state slews} {
    set cell [dict get $ctx cell]
    set vdd [dict get $ctx vdd]
    set prepared [prepare $ctx $state]
    set sources {}
    foreach name [alcorn::cell::inputs $cell] {
        lassign [dict get $prepared $name] start edges
        lappend sources [alcorn::char::pwl $name $name $start $edges $vdd]
    }
    lassign [dict get $prepared $pin] start edges
    set level [expr {[llength $edges] ? [lindex $edges end 1] eq "rise" : $start}]
    set first [expr {$level ? "fall" : "rise"}]
    set second [expr {$level ? "rise" : "fall"}]
    set control {}
    set index 0
    foreach slew $slews {
        set r [alcorn::char::ramp $slew]
        set back [expr {6e-9 + $r}]
        set stop [expr {$back + $r + 2e-9}]
        set moving [concat $edges [list [list 3e-9 $first $slew] [list $back $second $slew]]]
        lappend control "alter @V$pin\[pwl\] = \[ [points $pin $start $moving $vdd] \]"
        lappend control [alcorn::char::tran $ctx $stop]
        foreach edge [list $first $second] begin [list 3e-9 $back] {
            set end [expr {$begin + $r + 1e-9}]
            lappend control \
                [format "meas tran e_%s_%d integ i(VVDD) from=%.6g to=%.6g" $edge $index $begin $end] \
                [format "meas tran q_%s_%d integ i(V%s) from=%.6g to=%.6g" $edge $index $pin $begin $end] \
                [format "meas tran s_%s_%d find i(VVDD) at=%.6g" $edge $index [expr {$begin - 1e-12}]]
        }
        incr index
    }
    lappend control {*}[alcorn::char::settle $stop]
    set load [expr {[lindex [dict get $ctx grids delay] 1 1] * 1e-12}]
    set title "[dict get $cell name] $pin passive edges, [statename $state]"
    return [alcorn::char::deck $ctx $title $sources [alcorn::char::loads $ctx $load] $control]
}

proc alcorn::power::passivejobs {ctx} {
    set cell [dict get $ctx cell]
    set slews [lmap slew [lindex [dict get $ctx grids passive] 0] {expr {$slew * 1e-9}}]
    set dirs {}
    foreach pin [alcorn::cell::inputs $cell] {
        foreach state [quiet $cell $pin] {
            set deck [passivedeck $ctx $pin $state $slews]
            lappend dirs [alcorn::char::batch [file join [dict get $ctx dir] passive $pin [statename $state]] $deck]
        }
    }
    return $dirs
}

# Per input: energy rows per quiet state (pJ per slew) and the largest
# rise and fall capacitance over the states (pF, at the first slew).
proc alcorn::power::passiveresults {ctx} {
    set cell [dict get $ctx cell]
    set vdd [dict get $ctx vdd]
    set slews [lmap slew [lindex [dict get $ctx grids passive] 0] {expr {$slew * 1e-9}}]
    set result {}
    foreach pin [alcorn::cell::inputs $cell] {
        set capacitance [dict create rise 0 fall 0]
        foreach state [quiet $cell $pin] {
            set dir [file join [dict get $ctx dir] passive $pin [statename $state]]
            set figures [alcorn::char::figures $dir]
            foreach edge {rise fall} {
                set row {}
                set index 0
                foreach slew $slews {
                    set r [alcorn::char::ramp $slew]
                    set charge [alcorn::char::figure $figures e_${edge}_$index $dir]
                    set static [alcorn::char::figure $figures s_${edge}_$index $dir]
                    lappend row [expr {1e12 * [alcorn::char::energy $ctx $charge $static [expr {$r + 1e-9}] 0]}]
                    incr index
                }
                dict set result $pin energy $state $edge $row
                set own [alcorn::char::figure $figures q_${edge}_0 $dir]
                set value [expr {abs($own) / $vdd * 1e12}]
                if {$value > [dict get $capacitance $edge]} {
                    dict set capacitance $edge $value
                }
            }
        }
        dict set result $pin capacitance $capacitance
    }
    return $result
}

# LEAKAGE
# One transient per state, each source's current read at 2 ms. The
# long hold lets the step grow, so no capacitor current is left in the
# reading: at 6 ns it still showed up to 15 times the leakage, and at
# 200 ns a stored 1 of sg13g2_dfrbp_1 still read 29 % high at 1.5 V and
# 64 % high at 1.2 V against its operating point. 2 us read within 1 %
# there, but at slow_1p08V_m40C the cells still read up to 97 % high
# after 2 us (sg13g2_dlhq_1, 25.0 pW against 12.7 pW); after 0.2 ms every
# state of the six cells there reads within 3.1 % of its value at 2 ms,
# and at 2 ms within 0.3 % of 20 ms on sg13g2_sdfbbp_1, sg13g2_dllrq_1
# and the first four states of sg13g2_dfrbp_1 (its fifth aborted at 20 ms
# on a too small step).
proc alcorn::power::leakagejob {ctx} {
    set cell [dict get $ctx cell]
    set vdd [dict get $ctx vdd]
    set inputs [alcorn::cell::inputs $cell]
    set stop 2e-3
    set control {}
    set first {}
    set index 0
    foreach state [dict get $cell states] {
        set prepared [prepare $ctx $state]
        foreach name $inputs {
            lassign [dict get $prepared $name] start edges
            if {$index == 0} {
                lappend first [alcorn::char::pwl $name $name $start $edges $vdd]
            }
            lappend control "alter @V$name\[pwl\] = \[ [points $name $start $edges $vdd] \]"
        }
        lappend control [format "tran 1e-11 %.6g 0 %.6g" $stop [expr {$stop / 10}]]
        foreach name [concat VDD $inputs] {
            lappend control [format "meas tran i_%s_%d find i(V%s) at=%.6g" $name $index $name [expr {$stop - 1e-12}]]
            lappend control [format "meas tran v_%s_%d find v(%s) at=%.6g" $name $index $name [expr {$stop - 1e-12}]]
        }
        incr index
    }
    lappend control {*}[alcorn::char::settle $stop]
    set load [expr {[lindex [dict get $ctx grids delay] 1 0] * 1e-12}]
    set deck [alcorn::char::deck $ctx "[dict get $cell name] leakage per state" $first [alcorn::char::loads $ctx $load] $control]
    return [alcorn::char::batch [file join [dict get $ctx dir] leakage] $deck]
}

# Power delivered by every source, in pW per state
proc alcorn::power::leakageresults {ctx} {
    set cell [dict get $ctx cell]
    set inputs [alcorn::cell::inputs $cell]
    set dir [file join [dict get $ctx dir] leakage]
    set figures [alcorn::char::figures $dir]
    set result {}
    set index 0
    foreach state [dict get $cell states] {
        set power 0.0
        foreach name [concat VDD $inputs] {
            set current [alcorn::char::figure $figures i_${name}_$index $dir]
            set voltage [alcorn::char::figure $figures v_${name}_$index $dir]
            set power [expr {$power - $voltage * $current}]
        }
        lappend result $state [expr {$power * 1e12}]
        incr index
    }
    return $result
}
