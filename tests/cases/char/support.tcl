# Helpers shared by char.test, constraint.test and power.test
namespace eval chartest {
    variable scratches {}
}

proc chartest::scratch {name} {
    variable scratches
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base alcorn-$name-[pid]]
    file delete -force $dir
    file mkdir $dir
    lappend scratches $dir
    return $dir
}

proc chartest::cleanup {} {
    variable scratches
    foreach dir $scratches {
        file delete -force $dir
    }
    set alcorn::char::swing 0.6
    namespace delete [namespace current]
}

# A hand-made context for sg13g2_dfrbp_1 at typ_1p50V_25C: the kit's
# thresholds (50 % delay, 20 % to 80 % slew) and a grid of our choice.
proc chartest::context {dir {netlist ""} {slews {0.0186}} {loads {0.001 0.0234}}} {
    set spice [alcorn::config spice]
    set alcorn::char::swing 0.6
    set grids [dict create delay [list $slews $loads] passive [list $slews]]
    foreach table {setup_rise setup_fall hold_rise hold_fall recovery_rise removal_rise} {
        dict set grids $table [list $slews $slews]
    }
    dict set grids pulse [list $slews]
    return [dict create cell [alcorn::cell::load sg13g2_dfrbp_1] corner typ_1p50V_25C \
        vdd 1.50 temp 25 section mos_tt levels {in 0.5 out 0.5 low 0.2 high 0.8} \
        netlist $netlist options [dict get $spice options] maxstep [dict get $spice maxstep] \
        grids $grids fast 18.6e-12 dir $dir]
}

# A repository root in scratch with the real cells, config and decks
proc chartest::tree {name} {
    set root [scratch tree-$name]
    foreach folder {cells config decks} {
        file link -symbolic [file join $root $folder] [file join $alcorn::root $folder]
    }
    return $root
}

# The context that bin/alcorn builds for CELL at CORNER, with an RC
# netlist that has passed its check in a scratch tree, so that decks can
# be built before anything is extracted. The netlist holds one resistor
# on each net that the cell's rest states name, so that the rest decks
# find a node to hold.
proc chartest::corner {cellname corner} {
    set saved $alcorn::root
    set alcorn::root [tree $cellname-$corner]
    try {
        set lines {}
        set k 0
        dict for {level state} [dict get [alcorn::cell::load $cellname] rest] {
            foreach {net high} [dict get $state nets] {
                lappend lines "R[incr k] $net.n0 $net.t0 1"
            }
        }
        alcorn::writefile [alcorn::path build extract rc $cellname.spice] [join $lines \n]
        alcorn::writefile [alcorn::path build check $cellname.txt] "$cellname: pass\n"
        return [alcorn::char::context $cellname $corner]
    } finally {
        set alcorn::root $saved
    }
}

# WAVEFORMS
# Corner points {time value ...} of the PWL source of NODE in a deck, with
# every expression evaluated at the given off and tc.
proc chartest::points {deck node {off 0} {tc 0}} {
    if {![regexp -line "^V$node $node 0 PWL\\((.*)\\)\$" $deck -> text]} {
        error "no PWL source for $node"
    }
    set result {}
    foreach word $text {
        lappend result [expr [string map [list tc ($tc) off ($off)] $word]]
    }
    return $result
}

proc chartest::at {points time} {
    set value [lindex $points 1]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        if {$time >= $t1} {
            set value $v1
        } elseif {$time > $t0 && $t1 > $t0} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $value
}

# Crossings of a level as {time rise|fall} pairs in time order
proc chartest::crossings {points level} {
    set result {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        if {($v0 - $level) * ($v1 - $level) < 0 || ($v1 == $level && $v0 != $level)} {
            set time [expr {$t0 + ($level - $v0) / double($v1 - $v0) * ($t1 - $t0)}]
            lappend result [list $time [expr {$v1 > $v0 ? "rise" : "fall"}]]
        }
    }
    return $result
}

# STAGED DECKS
# A staged trial is told by two decks: the preparing deck up to READY,
# the stop time of its tran line, then the trial deck shifted by READY.
proc chartest::ready {prep} {
    if {![regexp -line {^tran \S+ (\S+)} $prep -> stop] || ![string is double -strict $stop]} {
        error "no tran line with a stop time in the preparing deck"
    }
    return $stop
}

# Corner points of NODE over the whole story. A trial source that does not
# start where its preparing source ends shows as a step at READY.
proc chartest::joined {prep deck node {off 0} {tc 0}} {
    set ready [ready $prep]
    set result [points $prep $node]
    foreach {time value} $result {
        if {$time > $ready} {
            error "a preparing point of $node at $time lies after READY ($ready)"
        }
    }
    lappend result $ready [lindex $result end]
    foreach {time value} [points $deck $node $off $tc] {
        lappend result [expr {$time + $ready}] $value
    }
    return $result
}

# One deck that runs the edges of a staged pair from time 0: every PWL
# source of the trial deck follows its preparing source, with its times,
# numbers or expressions in off, moved by READY. The saved state is left
# out, so the flip-flop goes through the preparing edges itself.
proc chartest::single {prep deck} {
    set ready [ready $prep]
    set lines {}
    foreach line [split $deck \n] {
        if {$line eq ".include prep.ic"} {
            continue
        }
        if {[regexp {^V(\S+) (\S+) 0 PWL\((.*)\)$} $line -> name node late]} {
            if {![regexp -line "^V$name $node 0 PWL\\((.*)\\)\$" $prep -> words]} {
                error "no preparing source of $node"
            }
            foreach {time value} $late {
                if {[string is double -strict $time]} {
                    lappend words [format %.6g [expr {$time + $ready}]]
                } else {
                    lappend words "{$time+$ready}"
                }
                lappend words [expr {[string is double -strict $value] ? $value : "{$value}"}]
            }
            set line "V$name $node 0 PWL([join $words])"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# FIGURES
# An ngspice output that holds the given figures and the settle flag
proc chartest::output {dir figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines [format "%-20s=  %s" [string tolower $name] $value]
    }
    lappend lines "settled = 1"
    alcorn::writefile [file join $dir out.txt] "[join $lines \n]\n"
}
