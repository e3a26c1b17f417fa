source [file join [file dirname [info script]] helpers.tcl]
set globals [info globals]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-railjudged-[pid]]
file delete -force $scratch
file mkdir $scratch

# CORNERS
set corners {
    slow_1p08V_m40C {section mos_ss vdd 1.08 temp -40}
    slow_1p35V_m40C {section mos_ss vdd 1.35 temp -40}
    typ_1p20V_25C   {section mos_tt vdd 1.2 temp 25}
}

# CASES
# Slews are constrained/related in ns. LEVELS are those of every input
# before the trial. The clocked history runs CYCLE from them, and the
# written history runs its own edges from its own levels, so that the
# cycle stores the kept value over the other one, as a running design
# does. The asserted history starts from the operating point with the
# clock low and asserts the clear or preset as its last edge, with no
# clock edge after it, as in a design whose clock is stopped. There the
# operating point already holds the forced value; with a clock cycle that
# first stored D, the removal boundary of both asserted cases came out
# the same to 0.1 ps. The output must keep its level KEEP through the
# trial.
set cases {
    dlhq_hold_slow {
        cell sg13g2_dlhq_1 netlist {latch sg13g2_dlhq_1.spice} corner slow_1p08V_m40C table hold_fall
        pin D edge fall clock GATE clockedge fall slews {2.2 0.42} output Q keep 1
        levels {GATE 1 D 1}
        cycle {{GATE fall} {GATE rise}}
        written {levels {GATE 1 D 0} edges {{GATE fall} {D rise} {GATE rise}}}
    }
    sdfbbp_removal_slow {
        cell sg13g2_sdfbbp_1 netlist {scan sg13g2_sdfbbp_1.spice} corner slow_1p08V_m40C table removal_rise_SET_B
        pin SET_B edge rise clock CLK clockedge rise slews {2.2 0.42} output Q keep 1
        levels {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0 SET_B 0}
        cycle {{CLK rise} {CLK fall}}
        written {levels {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0 SET_B 1}
            edges {{RESET_B rise} {SET_B fall} {CLK rise} {CLK fall}}}
        asserted {levels {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0 SET_B 1} edges {{SET_B fall}}}
    }
    sdfbbp_removal_typ {
        cell sg13g2_sdfbbp_1 netlist {scan sg13g2_sdfbbp_1.spice} corner typ_1p20V_25C table removal_rise_SET_B
        pin SET_B edge rise clock CLK clockedge rise slews {2.2 0.42} output Q keep 1
        levels {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0 SET_B 0}
        cycle {{CLK rise} {CLK fall}}
        written {levels {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0 SET_B 1}
            edges {{RESET_B rise} {SET_B fall} {CLK rise} {CLK fall}}}
    }
    dllrq_hold_slow {
        cell sg13g2_dllrq_1 netlist {latch sg13g2_dllrq_1.spice} corner slow_1p08V_m40C table hold_rise
        pin D edge rise clock GATE_N clockedge rise slews {2.2 0.42} output Q keep 0
        levels {GATE_N 0 D 0 RESET_B 1}
        cycle {{GATE_N rise} {GATE_N fall}}
        written {levels {GATE_N 0 D 1 RESET_B 1} edges {{GATE_N rise} {D fall} {GATE_N fall}}}
    }
    dlhq_hold_small {
        cell sg13g2_dlhq_1 netlist {latch sg13g2_dlhq_1.spice} corner slow_1p08V_m40C table hold_fall
        pin D edge fall clock GATE clockedge fall slews {0.05 0.05} output Q keep 1
        levels {GATE 1 D 1}
        cycle {{GATE fall} {GATE rise}}
        written {levels {GATE 1 D 0} edges {{GATE fall} {D rise} {GATE rise}}}
    }
    dlhq_hold_typ {
        cell sg13g2_dlhq_1 netlist {latch sg13g2_dlhq_1.spice} corner typ_1p20V_25C table hold_fall
        pin D edge fall clock GATE clockedge fall slews {2.2 0.42} output Q keep 1
        levels {GATE 1 D 1}
        cycle {{GATE fall} {GATE rise}}
        written {levels {GATE 1 D 0} edges {{GATE fall} {D rise} {GATE rise}}}
    }
    sdfbbp_reset_small {
        cell sg13g2_sdfbbp_1 netlist {scan sg13g2_sdfbbp_1.spice} corner slow_1p08V_m40C table removal_rise
        pin RESET_B edge rise clock CLK clockedge rise slews {0.05 0.05} output Q keep 0
        levels {CLK 0 D 1 RESET_B 0 SCD 0 SCE 0 SET_B 1}
        cycle {{CLK rise} {CLK fall}}
        written {levels {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0 SET_B 1} edges {{CLK rise} {RESET_B fall} {CLK fall}}}
    }
    dllrq_removal_slow {
        cell sg13g2_dllrq_1 netlist {latch sg13g2_dllrq_1.spice} corner slow_1p08V_m40C table removal_rise
        pin RESET_B edge rise clock GATE_N clockedge rise slews {2.2 0.42} output Q keep 0
        levels {GATE_N 0 D 1 RESET_B 0}
        cycle {{GATE_N rise} {GATE_N fall}}
        written {levels {GATE_N 0 D 1 RESET_B 1} edges {{GATE_N rise} {RESET_B fall} {GATE_N fall}}}
        asserted {levels {GATE_N 0 D 1 RESET_B 1} edges {{RESET_B fall}}}
    }
    dfrbp_removal_slow {
        cell sg13g2_dfrbp_1 netlist {char sg13g2_dfrbp_1.spice} corner slow_1p35V_m40C table removal_rise
        pin RESET_B edge rise clock CLK clockedge rise slews {0.05 0.05} output Q keep 0
        levels {CLK 0 D 1 RESET_B 0}
        cycle {{CLK rise} {CLK fall}}
        written {levels {CLK 0 D 1 RESET_B 1} edges {{CLK rise} {CLK fall} {RESET_B fall} {CLK rise} {CLK fall}}}
        asserted {levels {CLK 0 D 1 RESET_B 1} edges {{RESET_B fall}}}
    }
}

# TIMING
# Times in ns. Preparing edges take the clock slew, one after the other
# with 2 ns between a ramp's end and the next one's start, and the last of
# them is the clock's. From rest the first trial ramp starts 1 ns after
# the operating point. The late asserted history waits LATER instead of
# the quiet time.
set timing {first 1.0 phase 2.0 quiet 5.0 later 80.0 judged 2.0 late 6.0}

# A straight ramp from 20 % to 80 % in the slew
proc ramp {slew} {
    return [expr {$slew / 0.6}]
}

proc ns {value} {
    return [format %.6fn $value]
}

# Start levels and preparing edges {pin dir begin} of a history
proc preparing {case history} {
    global timing
    dict with timing {}
    switch -- $history {
        rest {return [list [dict get $case levels] {}]}
        clocked {
            set levels [dict get $case levels]
            set edges [dict get $case cycle]
        }
        written {
            set levels [dict get $case written levels]
            set edges [dict get $case written edges]
        }
        asserted - asserted_late {
            set levels [dict get $case asserted levels]
            set edges [dict get $case asserted edges]
            set last [dict get $case pin]
        }
        default {alcorn::fail "no history $history"}
    }
    if {![info exists last]} {
        set last [dict get $case clock]
    }
    set rc [ramp [lindex [dict get $case slews] 1]]
    set begin $first
    set placed {}
    set reached $levels
    foreach edge $edges {
        lappend placed [list {*}$edge $begin]
        dict set reached [lindex $edge 0] [expr {[lindex $edge 1] eq "rise"}]
        set begin [expr {$begin + $rc + $phase}]
    }
    if {[lindex $edges end 0] ne $last || [lsort -stride 2 $reached] ne [lsort -stride 2 [dict get $case levels]]} {
        alcorn::fail "the $history history of [dict get $case cell] does not end on $last at the trial's levels"
    }
    return [list $levels $placed]
}

# Edge times of a trial at offset OFF, where the constrained edge's 50 %
# point lies OFF after the clock's
proc timeline {case history off} {
    global timing
    dict with timing {}
    lassign [dict get $case slews] pinslew clockslew
    set rp [ramp $pinslew]
    set rc [ramp $clockslew]
    set edges [lindex [preparing $case $history] 1]
    if {$history eq "asserted_late"} {
        set quiet $later
    }
    set start [expr {$edges eq {} ? $first : [lindex $edges end 2] + $rc + $quiet}]
    set clock [expr {$start + max($rp / 2 - $off, $rc / 2)}]
    set last [expr {max($clock + $off + $rp / 2, $clock + $rc / 2)}]
    return [dict create edges $edges start $start clock $clock pin [expr {$clock + $off}] \
        judged [expr {$last + $judged}] late [expr {$last + $late}]]
}

# PWL of a pin from LEVEL through ramps {begin dir length}
proc pwl {pin level ramps vdd} {
    set value [expr {$level ? $vdd : 0}]
    if {$ramps eq {}} {
        return "V$pin $pin 0 $value"
    }
    set points [list 0 $value]
    foreach ramp $ramps {
        lassign $ramp begin dir length
        set next [expr {$dir eq "rise" ? $vdd : 0}]
        lappend points [ns $begin] $value [ns [expr {$begin + $length}]] $next
        set value $next
    }
    return "V$pin $pin 0 PWL([join $points])"
}

# DECK
proc deck {case history off} {
    global corners
    set spice [alcorn::config spice]
    set corner [dict get $corners [dict get $case corner]]
    set vdd [dict get $corner vdd]
    set cellname [dict get $case cell]
    set cell [alcorn::cell::load $cellname]
    lassign [dict get $case slews] pinslew clockslew
    set rp [ramp $pinslew]
    set rc [ramp $clockslew]
    set times [timeline $case $history $off]
    set pin [dict get $case pin]
    set clock [dict get $case clock]
    set output [dict get $case output]

    set sources {}
    dict for {name level} [lindex [preparing $case $history] 0] {
        set ramps [lmap edge [dict get $times edges] {
            lassign $edge edgepin dir begin
            expr {$edgepin eq $name ? [list $begin $dir $rc] : [continue]}
        }]
        if {$name eq $clock} {
            lappend ramps [list [expr {[dict get $times clock] - $rc / 2}] [dict get $case clockedge] $rc]
        } elseif {$name eq $pin} {
            lappend ramps [list [expr {[dict get $times pin] - $rp / 2}] [dict get $case edge] $rp]
        }
        lappend sources [pwl $name $level $ramps $vdd]
    }

    set start [dict get $times start]
    set late [dict get $times late]
    set lines [list "* $cellname [dict get $case table] at [dict get $case corner], offset [format %.4f $off] ns, $history" \
        ".lib [alcorn::pdk libs.tech ngspice models cornerMOSlv.lib] [dict get $corner section]" \
        ".include [file join $::casedir {*}[dict get $case netlist]]" \
        ".temp [dict get $corner temp]" \
        ".option [dict get $spice options]" \
        "VVDD VDD 0 $vdd" "VVSS VSS 0 0" \
        "X1 [dict get $cell ports] $cellname" \
        {*}$sources]
    foreach name [dict get $cell outputs] {
        lappend lines "C$name $name 0 1f"
    }
    lappend lines .control \
        "tran 1p [ns [expr {$late + 0.1}]] 0 [dict get $spice maxstep]" \
        "meas tran before find v($output) at=[ns [expr {$start - 0.001}]]" \
        "meas tran floor min v($output) from=0 to=[ns $start]" \
        "meas tran peak max v($output) from=0 to=[ns $start]" \
        "meas tran judged find v($output) at=[ns [dict get $times judged]]" \
        "meas tran late find v($output) at=[ns $late]" \
        "meas tran flip when v($output)=[expr {$vdd / 2}] cross=1 td=[ns $start]" \
        .endc .end
    return "[join $lines \n]\n"
}

# RUN
# Every measure but flip must be there once, as a number; flip is missing
# where the output never crosses its middle. Any other error line stops.
proc measures {text path} {
    set wanted {before floor peak judged late flip}
    set figures {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && $name in $wanted} {
            if {[dict exists $figures $name] || ![string is double -strict $value]} {
                alcorn::fail "$path:$number: cannot read '$line'"
            }
            dict set figures $name $value
        } elseif {[regexp {^Error: measure\s+flip\s} $line] || [regexp {^\s*meas tran flip .*failed!$} $line]} {
            continue
        } elseif {[regexp -nocase {\m(error|fatal|abort(ed)?|singular|warning)\M|timestep too small|no convergence|failed} $line]} {
            alcorn::fail "$path:$number: ngspice: '[string trim $line]'"
        }
    }
    foreach name [lrange $wanted 0 end-1] {
        if {![dict exists $figures $name]} {
            alcorn::fail "$path: no $name measure"
        }
    }
    return $figures
}

proc simulate {dir case history off} {
    file mkdir $dir
    alcorn::writefile [file join $dir deck.sp] [deck $case $history $off]
    alcorn::session::spiceinit $dir
    set log [file join $dir out.txt]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b deck.sp > out.txt 2>&1"} message]} {
        alcorn::fail "$log: ngspice failed: $message"
    }
    set figures [measures [alcorn::readfile $log] $log]
    dict set figures times [timeline $case $history $off]
    return $figures
}

# LIBRARY VALUE
# The hold or removal time at the case's slews, read with OpenSTA as the
# constraint check reads it
proc libraryvalue {case dir} {
    set cell [alcorn::cell::load [dict get $case cell]]
    set name [dict get $case table]
    set table [dict get [alcorn::constraint::tables $cell] $name]
    set library [alcorn::path liberty sg13g2_alcorn_[dict get $case corner].lib]
    set pair [dict get $case slews]
    set values [alcorn::verify::modelchecks $library $cell [dict create $name $table] [dict create $name [list $pair]] $dir]
    return [dict get $values $name $pair]
}

# CACHED RUNS
# The input test and the judging tests share one run per case and
# history. A run that fails is kept as its error, so the input test, which
# is never listed in tests/misses, reports it and a listed judging test
# cannot hide it.
set cache {}

proc trial {name history} {
    global cache cases scratch
    if {![dict exists $cache $name $history]} {
        set case [dict get $cases $name]
        set dir [file join $scratch $name]
        set status [catch {
            if {![dict exists $cache $name library]} {
                dict set cache $name library [libraryvalue $case $dir]
            }
            set off [dict get $cache $name library]
            simulate [file join $dir $history] $case $history $off
        } result options]
        dict set cache $name $history [list $status $result $options]
    }
    lassign [dict get $cache $name $history] status result options
    if {$status} {
        return -options $options $result
    }
    return $result
}

# Whether the output kept its level at both judging times; else what it did
proc verdict {name history} {
    global cases corners timing
    set case [dict get $cases $name]
    set figures [trial $name $history]
    set vdd [dict get $corners [dict get $case corner] vdd]
    set rail [expr {[dict get $case keep] * $vdd}]
    set band [expr {0.1 * $vdd}]
    dict with figures {
        if {abs($judged - $rail) <= $band && abs($late - $rail) <= $band} {
            return kept
        }
        set text [format "%s %.3f V at %g ns and %.3f V at %g ns after the last edge" \
            [dict get $case output] $judged [dict get $timing judged] $late [dict get $timing late]]
        if {[info exists flip]} {
            append text [format ", through 50 %% %.2f ns after %s" \
                [expr {1e9 * $flip - [dict get $times clock]}] [dict get $case clock]]
        }
    }
    return $text
}

# DIRECT BOUNDARY
# The least offset at which the output keeps its level, bisected to
# 0.5 ps from a bracket of 30 ps either side of the library's value; a
# bracket that does not hold fails. Hold and removal pass on the late side.
proc boundary {name history} {
    global cases corners scratch
    set case [dict get $cases $name]
    set vdd [dict get $corners [dict get $case corner] vdd]
    set rail [expr {[dict get $case keep] * $vdd}]
    set library [libraryvalue $case [file join $scratch $name]]
    set kept [list apply {{name case history rail vdd off} {
        set dir [file join $::scratch $name bisect $history [format %.6f $off]]
        set figures [simulate $dir $case $history $off]
        expr {abs([dict get $figures judged] - $rail) <= 0.1 * $vdd && abs([dict get $figures late] - $rail) <= 0.1 * $vdd}
    }} $name $case $history $rail $vdd]
    set low [expr {$library - 30e-3}]
    set high [expr {$library + 30e-3}]
    if {[{*}$kept $low] || ![{*}$kept $high]} {
        alcorn::fail "$name $history: the bracket of 30 ps around the library's [format %.1f [expr {1e3 * $library}]] ps does not hold"
    }
    while {$high - $low > 0.5e-3} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$kept $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [list $library $high]
}

# Whether the boundary lies within the 5 ps of our own constraint check,
# else both figures
proc within {name history} {
    lassign [boundary $name $history] library direct
    if {abs($library - $direct) <= 5e-3 + 1e-9} {
        return within
    }
    format "library %.1f ps, direct %.1f ps" [expr {1e3 * $library}] [expr {1e3 * $direct}]
}

# INPUTS
# The output must stand at the kept level when the trial starts, and in
# the written history must have stood at the other one before.
test railjudged-1 {every trial reads its library value, runs to its end and starts at the kept level} -body {
    set problems {}
    foreach name [dict keys $cases] {
        set case [dict get $cases $name]
        set vdd [dict get $corners [dict get $case corner] vdd]
        set keep [dict get $case keep]
        foreach history [concat {clocked rest written} [expr {[dict exists $case asserted] ? "asserted" : {}}]] {
            if {[catch {trial $name $history} figures]} {
                lappend problems "$name $history: $figures"
                continue
            }
            set before [dict get $figures before]
            if {abs($before - $keep * $vdd) > 0.1 * $vdd} {
                lappend problems "$name $history: [dict get $case output] is at $before V at the first trial ramp"
            }
            set other [expr {$keep ? [dict get $figures floor] : $vdd - [dict get $figures peak]}]
            if {$history eq "written" && $other > 0.1 * $vdd} {
                lappend problems "$name $history: [dict get $case output] never stood at the other level before the trial"
            }
        }
    }
    set problems
} -result {}

# HOLD OF D ON THE LATCH
test railjudged-2 {sg13g2_dlhq_1 at slow_1p08V_m40C keeps Q at 1 at its hold of D falling (2.2/0.42 ns), clocked} -body {
    verdict dlhq_hold_slow clocked
} -result kept

test railjudged-3 {sg13g2_dlhq_1 at slow_1p08V_m40C keeps Q at 1 at its hold of D falling (2.2/0.42 ns), from rest} -body {
    verdict dlhq_hold_slow rest
} -result kept

test railjudged-4 {sg13g2_dlhq_1 at slow_1p08V_m40C keeps Q at 1 at its hold of D falling (2.2/0.42 ns), after the cycle wrote 1 over 0} -body {
    verdict dlhq_hold_slow written
} -result kept

# REMOVAL OF SET_B
test railjudged-5 {sg13g2_sdfbbp_1 at slow_1p08V_m40C keeps Q at 1 at its removal of SET_B (2.2/0.42 ns), clocked} -body {
    verdict sdfbbp_removal_slow clocked
} -result kept

test railjudged-6 {sg13g2_sdfbbp_1 at slow_1p08V_m40C keeps Q at 1 at its removal of SET_B (2.2/0.42 ns), from rest} -body {
    verdict sdfbbp_removal_slow rest
} -result kept

test railjudged-7 {sg13g2_sdfbbp_1 at slow_1p08V_m40C keeps Q at 1 at its removal of SET_B (2.2/0.42 ns), after SET_B preset Q from 0} -body {
    verdict sdfbbp_removal_slow written
} -result kept

test railjudged-8 {sg13g2_sdfbbp_1 at typ_1p20V_25C keeps Q at 1 at its removal of SET_B (2.2/0.42 ns), clocked} -body {
    verdict sdfbbp_removal_typ clocked
} -result kept

test railjudged-9 {sg13g2_sdfbbp_1 at typ_1p20V_25C keeps Q at 1 at its removal of SET_B (2.2/0.42 ns), from rest} -body {
    verdict sdfbbp_removal_typ rest
} -result kept

test railjudged-10 {sg13g2_sdfbbp_1 at typ_1p20V_25C keeps Q at 1 at its removal of SET_B (2.2/0.42 ns), after SET_B preset Q from 0} -body {
    verdict sdfbbp_removal_typ written
} -result kept

# REMOVAL OF RESET_B
test railjudged-11 {sg13g2_dfrbp_1 at slow_1p35V_m40C keeps Q at 0 at its removal of RESET_B (0.05/0.05 ns), clocked} -body {
    verdict dfrbp_removal_slow clocked
} -result kept

test railjudged-12 {sg13g2_dfrbp_1 at slow_1p35V_m40C keeps Q at 0 at its removal of RESET_B (0.05/0.05 ns), from rest} -body {
    verdict dfrbp_removal_slow rest
} -result kept

test railjudged-13 {sg13g2_dfrbp_1 at slow_1p35V_m40C keeps Q at 0 at its removal of RESET_B (0.05/0.05 ns), after RESET_B cleared Q from 1} -body {
    verdict dfrbp_removal_slow written
} -result kept

# BOUNDARIES AFTER A WRITE
# The trials above judge the library's value itself; the specification
# allows 5 ps. Bisected on the decks of this file: -463.75 ps against the
# library's -466.2 ps for sg13g2_dlhq_1, -263.28 ps for sg13g2_sdfbbp_1
# at slow_1p08V_m40C, -47.66 ps for sg13g2_sdfbbp_1 at typ_1p20V_25C from
# rest, and -123.75 ps for sg13g2_dfrbp_1 from rest. The flip-flops'
# removal tables hold the asserted history too, so they may lie later.
test railjudged-14 {sg13g2_dlhq_1 at slow_1p08V_m40C, after a write: the hold of D falling lies within 5 ps of the library} -body {
    within dlhq_hold_slow written
} -result within

test railjudged-15 {sg13g2_sdfbbp_1 at slow_1p08V_m40C, after a preset from 0: the removal of SET_B lies within 5 ps of the library} -body {
    within sdfbbp_removal_slow written
} -result within

test railjudged-16 {sg13g2_sdfbbp_1 at typ_1p20V_25C, from rest: the removal of SET_B lies within 5 ps of the library} -body {
    within sdfbbp_removal_typ rest
} -result within

test railjudged-17 {sg13g2_dfrbp_1 at slow_1p35V_m40C, from rest: the removal of RESET_B lies within 5 ps of the library} -body {
    within dfrbp_removal_slow rest
} -result within

# The other cases of the issue, after a write
test railjudged-18 {sg13g2_dllrq_1 at slow_1p08V_m40C, after a write: the hold of D rising (2.2/0.42 ns) lies within 5 ps of the library} -body {
    within dllrq_hold_slow written
} -result within

test railjudged-19 {sg13g2_dlhq_1 at slow_1p08V_m40C, after a write: the hold of D falling (0.05/0.05 ns) lies within 5 ps of the library} -body {
    within dlhq_hold_small written
} -result within

test railjudged-20 {sg13g2_dlhq_1 at typ_1p20V_25C, after a write: the hold of D falling (2.2/0.42 ns) lies within 5 ps of the library} -body {
    within dlhq_hold_typ written
} -result within

test railjudged-21 {sg13g2_sdfbbp_1 at slow_1p08V_m40C, after a clear from 1: the removal of RESET_B (0.05/0.05 ns) lies within 5 ps of the library} -body {
    within sdfbbp_reset_small written
} -result within

# CLEAR OR PRESET WITH THE CLOCK STOPPED
# Neither stated history ends on the clear or preset: the clocked one has
# a clock edge after it, and the rest one holds it asserted for all time.
test railjudged-22 {sg13g2_sdfbbp_1 at slow_1p08V_m40C keeps Q at 1 at its removal of SET_B (2.2/0.42 ns), SET_B asserted 5 ns before with CLK stopped low} -body {
    verdict sdfbbp_removal_slow asserted
} -result kept

test railjudged-23 {sg13g2_sdfbbp_1 at slow_1p08V_m40C, SET_B asserted with CLK stopped low: the removal of SET_B lies within 5 ps of the library} -body {
    within sdfbbp_removal_slow asserted
} -result within

test railjudged-24 {sg13g2_dfrbp_1 at slow_1p35V_m40C, RESET_B asserted with CLK stopped low: the removal of RESET_B (0.05/0.05 ns) lies within 5 ps of the library} -body {
    within dfrbp_removal_slow asserted
} -result within

# The latch's clear asserted while the latch is held open, with no enable
# edge after it, is the same kind of history; the libraries do not hold
# it for the latch.
test railjudged-26 {sg13g2_dllrq_1 at slow_1p08V_m40C, RESET_B asserted with the latch held open: the removal of RESET_B (2.2/0.42 ns) lies within 5 ps of the library} -body {
    within dllrq_removal_slow asserted
} -result within

# The boundary moves later as the time from the clear or preset to the
# check shrinks, so the 5 ns of the library covers every longer time.
test railjudged-25 {sg13g2_sdfbbp_1 at slow_1p08V_m40C: 80 ns after SET_B was asserted the removal boundary lies no later than 5 ns after} -body {
    lassign [boundary sdfbbp_removal_slow asserted] library five
    lassign [boundary sdfbbp_removal_slow asserted_late] library eighty
    expr {$eighty <= $five ? "no later" : [format "%.1f ps after 80 ns, %.1f ps after 5 ns" [expr {1e3 * $eighty}] [expr {1e3 * $five}]]}
} -result {no later}

# CLEANUP
foreach name {ramp ns preparing timeline pwl deck measures simulate libraryvalue trial verdict boundary within} {
    rename $name {}
}
file delete -force $scratch
apply {{keep} {
    foreach name [info globals] {
        if {$name ni $keep} {
            unset ::$name
        }
    }
}} $globals
cleanupTests
