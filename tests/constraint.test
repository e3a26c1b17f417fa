source [file join [file dirname [info script]] helpers.tcl]
source [file join $casedir char support.tcl]
set globals [info globals]

set scratch [chartest::scratch constraint]
set recorded [file join $casedir char recorded]
set cell [alcorn::cell::load sg13g2_dfrbp_1]
set tables [alcorn::constraint::tables $cell]

# The clock centre of a trial at OFF, in the trial's own time; a pulse
# deck has none
proc centre {built off} {
    if {![dict exists $built window]} {
        return 0
    }
    lindex [alcorn::constraint::timing [dict get $built window] $off] 0
}

# Last crossing of the 50 % level by a source over a staged trial, as
# {time edge}
proc last {built node off} {
    set points [chartest::joined [dict get $built prep] [dict get $built deck] $node $off [centre $built $off]]
    lindex [chartest::crossings $points 0.75] end
}

# What a staged trial stores, event by event: a clock rise stores D unless
# RESET_B is low, and RESET_B falling stores 0. The preparing deck and the
# shifted trial deck are read as one waveform; the last value is the trial
# edge's. With CLEARS 0 the clock's rises alone are read.
proc values {built off {clears 1}} {
    set prep [dict get $built prep]
    set deck [dict get $built deck]
    set tc [centre $built $off]
    set clock [chartest::joined $prep $deck CLK $off $tc]
    set data [chartest::joined $prep $deck D $off $tc]
    set clear [chartest::joined $prep $deck RESET_B $off $tc]
    set events {}
    foreach crossing [chartest::crossings $clock 0.75] {
        lassign $crossing time edge
        if {$edge eq "rise"} {
            lappend events [list $time [expr {[chartest::at $clear $time] < 0.75 ? 0 : [chartest::at $data $time] > 0.75}]]
        }
    }
    foreach crossing [expr {$clears ? [chartest::crossings $clear 0.75] : {}}] {
        lassign $crossing time edge
        if {$edge eq "fall"} {
            lappend events [list $time 0]
        }
    }
    lmap event [lsort -real -index 0 $events] {lindex $event 1}
}

# The value stored before the trial edge (the reset 0 when none) and the
# value the trial edge stores
proc story {built off} {
    set values [values $built $off]
    set stored [expr {[llength $values] > 1 ? [lindex $values end-1] : 0}]
    list $stored [lindex $values end]
}

# RELAXED OFFSET
test relaxed-1 {0.6 ns plus the mean of the two ramps} -body {
    set alcorn::char::swing 0.6
    format %.6g [alcorn::constraint::relaxed 18.6e-12 60e-12]
} -result 6.655e-10

# DECKS
# The moving edge is placed off before (setup, recovery) or after (hold,
# removal) the clock, both measured at 50 %.
test deck-1 {each table moves its own pin and edge to the right side of the clock} -body {
    set ctx [chartest::context $scratch]
    dict map {name table} $tables {
        set built [alcorn::constraint::deck $ctx $table 18.6e-12 60e-12]
        set pin [dict get $table pin]
        set result [list $pin]
        foreach off {100e-12 -50e-12} {
            lassign [last $built CLK $off] clock
            lassign [last $built $pin $off] time edge
            lappend result $edge [format %.4g [expr {($clock - $time) * 1e12}]]
        }
        set result
    }
} -result {setup_rise {D rise 100 rise -50} setup_fall {D fall 100 fall -50} hold_rise {D rise -100 rise 50} hold_fall {D fall -100 fall 50} recovery_rise {RESET_B rise 100 rise -50} removal_rise {RESET_B rise -100 rise 50}}

# The stored value comes from the preparing deck, so the story must carry
# it across READY.
test deck-2 {the stored value before the trial and the value a relaxed trial stores} -body {
    set ctx [chartest::context $scratch]
    dict map {name table} $tables {
        set built [alcorn::constraint::deck $ctx $table 18.6e-12 18.6e-12]
        list [dict get $table stored] [dict get $table expect] [story $built 1e-9]
    }
} -result {setup_rise {0 1 {0 1}} setup_fall {1 0 {1 0}} hold_rise {1 0 {1 0}} hold_fall {0 1 {0 1}} recovery_rise {0 1 {0 1}} removal_rise {0 0 {0 0}}}

# A removal or recovery trial keeps or loses a 0 that the clear wrote over
# the 1 which the cycle's rise stored.
test deck-5 {the clear tables' cycle stores 1 and clears it before the trial} -body {
    set ctx [chartest::context $scratch]
    lmap name {recovery_rise removal_rise} {
        values [alcorn::constraint::deck $ctx [dict get $tables $name] 18.6e-12 18.6e-12] 1e-9
    }
} -result {{1 0 1} {1 0 0}}

# THE ASSERTED HISTORY
# From the operating point with CLK low and D high, held at 1, RESET_B
# clears Q as the only preparing edge, 5 ns before the first trial ramp.
# The trial's CLK rise stores D where RESET_B is released 1 ns before it
# (recovery) and nothing where it is released 1 ns after (removal).
test deck-6 {the clear tables' asserted deck clears a stored 1 with the clock stopped, 5 ns before the trial} -body {
    set ctx [chartest::context $scratch]
    lmap name {recovery_rise removal_rise} {
        set built [alcorn::constraint::deck $ctx [dict get $tables $name] 18.6e-12 18.6e-12]
        set asserted [dict get $built asserted]
        set prep [dict get $asserted prep]
        set view [dict create prep $prep deck [dict get $asserted deck] window [dict get $built window]]
        set fall [lindex [chartest::points $prep RESET_B] end-1]
        set quiet [expr {[chartest::ready $prep] + 0.3e-9 - $fall}]
        list [values $view 1e-9] [llength [chartest::points $prep CLK]] [chartest::points $prep D] \
            [format %.6f [expr {$quiet * 1e9}]] [regexp -all -line {^\.ic v\(x1\.\S+\)=1\.5$} $prep] \
            [regexp -all -line {^\.ic } [dict get $asserted deck]] [dict get $asserted start]
    }
} -result {{{0 1} 2 {0 1.5} 5.000000 1 0 {Q 0 Q_N 1}} {{0 0} 2 {0 1.5} 5.000000 1 0 {Q 0 Q_N 1}}}

# The preset of sg13g2_sdfbbp_1 sets Q over a stored 0 with RESET_B
# released; its held rest nets are those of the slave for 0.
test deck-7 {the preset tables' asserted deck sets a stored 0 with the clear released} -body {
    set ctx [chartest::corner sg13g2_sdfbbp_1 slow_1p08V_125C]
    set table [dict get [alcorn::constraint::tables [dict get $ctx cell]] removal_rise_SET_B]
    set asserted [dict get [alcorn::constraint::deck $ctx $table 2.2e-9 0.42e-9] asserted]
    set prep [dict get $asserted prep]
    list [chartest::points $prep SET_B] [chartest::points $prep RESET_B] [chartest::points $prep D] \
        [lsort [regexp -all -inline -line {^\.ic .*$} $prep]] [dict get $asserted start]
} -result {{0 1.08 1e-9 1.08 1.031e-9 0.0} {0 1.08} {0 0.0} {{.ic v(x1.a_1962_460.n0)=1.08} {.ic v(x1.a_1962_460.t0)=1.08} {.ic v(x1.a_2128_482.n0)=0} {.ic v(x1.a_2128_482.t0)=0}} {Q 1 Q_N 0}}

# Removal searches the asserted history, whose release comes latest, and
# recovery the clocked one; only a flip-flop's clear and preset have it.
test histories-order {the histories of each table, the searched one first} -body {
    set latch [alcorn::cell::load sg13g2_dllrq_1]
    set scan [alcorn::cell::load sg13g2_sdfbbp_1]
    list [dict map {name table} $tables {dict get $table histories}] \
        [dict map {name table} [alcorn::constraint::tables $latch] {
            expr {[string match re* $name] ? [dict get $table histories] : [continue]}
        }] \
        [lmap name {recovery_rise_SET_B removal_rise_SET_B non_seq_setup_rise non_seq_hold_rise setup_rise_SCD} {
            dict get [alcorn::constraint::tables $scan] $name histories
        }]
} -result {{setup_rise {clocked rest} setup_fall {clocked rest} hold_rise {clocked rest} hold_fall {clocked rest} recovery_rise {clocked rest asserted} removal_rise {asserted clocked rest}} {recovery_rise {clocked rest} removal_rise {clocked rest}} {{clocked rest asserted} {asserted clocked rest} {clocked rest} {clocked rest} {clocked rest}}}

# A removal entry's job holds the asserted deck as deck.sp with its own
# saved state, and the clocked one under its name with the clocked state
proc statedfolder {base {histories {clocked asserted}}} {
    foreach history $histories {
        set folder [file join $base [expr {$history eq "clocked" ? "prep" : "prep_$history"}]]
        alcorn::writefile [file join $folder out.txt] "settled = 1\n"
        alcorn::writefile [file join $folder prep.ic] ".ic v(x1.$history)=0\n"
    }
}

test entryjob-asserted {a removal entry searches the asserted deck and steps out the clocked and rest ones} -body {
    set ctx [chartest::context [file join $scratch asserted]]
    set base [file join $scratch asserted removal_rise]
    statedfolder $base
    set dir [alcorn::constraint::entryjob $ctx [dict get $tables removal_rise] $base 0.0186 0.0186 -0.05 [file join $base e0_0]]
    set settings [alcorn::readfile [file join $dir job.tcl]]
    set read [list apply {{dir name} {alcorn::readfile [file join $dir $name]}} $dir]
    list [string match "*, asserted\n*" [{*}$read deck.sp]] [string match "*\n.include prep.ic\n*" [{*}$read deck.sp]] [{*}$read prep.ic] \
        [string match "*\n.include clocked.ic\n*" [{*}$read clocked.sp]] [{*}$read clocked.ic] \
        [string match "*, from rest\n*" [{*}$read rest.sp]] [file exists [file join $dir rest.ic]] \
        [dict get $settings first] [dict get $settings order] [dict get $settings start] \
        [dict get $settings clocked] [dict get $settings rest]
} -result {1 1 {.ic v(x1.asserted)=0
} 1 {.ic v(x1.clocked)=0
} 1 0 asserted {clocked rest} {Q 0 Q_N 1} {start {} relaxed {}} {start {Q 0 Q_N 1} relaxed {}}}

test entryjob-unprepared {an asserted entry whose preparing run has not run fails, naming its folder} -body {
    set ctx [chartest::context [file join $scratch unprepared]]
    set base [file join $scratch unprepared removal_rise]
    statedfolder $base clocked
    flowerror {alcorn::constraint::entryjob $ctx [dict get $tables removal_rise] $base 0.0186 0.0186 -0.05 [file join $base e0_0]}
} -match glob -result "[file join $scratch unprepared removal_rise prep_asserted]*"

test relaxed-asserted {recovery has a relaxed trial in each of its three histories, from its own deck} -body {
    set ctx [chartest::context [file join $scratch relaxed3]]
    set base [file join $scratch relaxed3 recovery_rise]
    statedfolder $base
    set dirs [alcorn::constraint::relaxedjobs $ctx [dict get $tables recovery_rise] $base {{0.0186 0.0186}}]
    list [lmap dir $dirs {file tail $dir}] \
        [string match "*, asserted\n*" [alcorn::readfile [file join [lindex $dirs 2] deck.sp]]] \
        [alcorn::readfile [file join [lindex $dirs 2] prep.ic]] [dict get [alcorn::readfile [file join [lindex $dirs 2] job.tcl]] start]
} -result {{clock_0p0186 rest_clock_0p0186 asserted_clock_0p0186} 1 {.ic v(x1.asserted)=0
} {Q 0 Q_N 1}}

# For every table and offset the preparing edges end 0.3 ns before READY,
# both trial edges start 0.3 ns after it at the earliest, the later of
# them at exactly 0.3 ns, and 2 ns of the trial follow the last edge.
test deck-3 {every offset leaves the preparing edges and the output room, and no more} -body {
    set ctx [chartest::context $scratch]
    dict map {name table} $tables {
        set built [alcorn::constraint::deck $ctx $table 2.5074e-9 18.6e-12]
        set prep [dict get $built prep]
        set deck [dict get $built deck]
        set ready [chartest::ready $prep]
        set pin [dict get $table pin]
        set quiet [expr {max([lindex [chartest::points $prep CLK] end-1], [lindex [chartest::points $prep D] end-1],
            [lindex [chartest::points $prep RESET_B] end-1]) <= $ready - 0.3e-9}]
        set room {}
        foreach off {-1.5e-9 -0.2e-9 0 0.2e-9 1.5e-9} {
            lassign [alcorn::constraint::timing [dict get $built window] $off] tc stop
            set clock [chartest::joined $prep $deck CLK $off $tc]
            set moving [chartest::joined $prep $deck $pin $off $tc]
            set starts [list [lindex $clock end-3] [lindex $moving end-3]]
            set ends [list [lindex $clock end-1] [lindex $moving end-1]]
            lappend room [expr {abs(min([lindex $starts 0], [lindex $starts 1]) - $ready - 0.3e-9) < 1e-15
                && abs($stop + $ready - max([lindex $ends 0], [lindex $ends 1]) - 2e-9) < 1e-15}]
        }
        list $quiet [lsort -unique $room]
    }
} -result {setup_rise {1 1} setup_fall {1 1} hold_rise {1 1} hold_fall {1 1} recovery_rise {1 1} removal_rise {1 1}}

test deck-4 {a window that names its own rest stops that long after the last edge, the clock centre unmoved} -body {
    set ctx [chartest::context $scratch]
    set window [dict get [alcorn::constraint::deck $ctx [dict get $tables hold_rise] 2.5074e-9 18.6e-12] window]
    lassign [alcorn::constraint::timing $window 0.2e-9] tc stop from
    lassign [alcorn::constraint::timing [dict merge $window {rest 4e-9}] 0.2e-9] tc4 stop4 from4
    list [expr {$tc4 == $tc && $from4 == $from}] [format %.3g [expr {($stop4 - $stop) * 1e9}]]
} -result {1 2}

# The commands of a trial at 100 ps on a table of 31 ps ramps: the clock
# centre at 0.3 ns plus half a ramp plus the offset, and the window of
# the facts from one clock ramp before it to 1 ps before the stop.
test commands-1 {a trial's parameters, transient and measures by hand} -body {
    set ctx [chartest::context $scratch]
    set built [alcorn::constraint::deck $ctx [dict get $tables setup_rise] 18.6e-12 18.6e-12]
    alcorn::constraint::commands [dict get $built window] 100e-12 50e-12
} -result {{alterparam off=1e-10} {alterparam tc=4.155e-10} reset {tran 1e-12 2.431e-09 0 5e-11} {meas tran final find v(Q) at=2.43e-09} {meas tran vmin min v(Q) from=3.845e-10 to=2.43e-09} {meas tran vmax max v(Q) from=3.845e-10 to=2.43e-09} {meas tran delay trig v(CLK) val=0.75 td=3.845e-10 rise=1 targ v(Q) val=0.75 td=3.845e-10 cross=1} {let tlast = time[length(time)-1]} {if tlast ge 2.430997569e-09} {echo settled = 1} end}

# STAGED DECKS
test shifted-1 {a begin time moves back by READY, a number or an off expression} -body {
    list [format %.6g [alcorn::constraint::shifted 4.3775e-9 2.5e-9]] \
        [alcorn::constraint::shifted {4.3775e-9 -} 2.5e-9] [alcorn::constraint::shifted {4.3775e-9 +} 2.5e-9]
} -result {1.8775e-09 1.8775e-09-off 1.8775e-09+off}

test shiftline-1 {at, from, to and td move back by READY, every other word stays} -body {
    lmap line {
        "meas tran final find v(Q) at=6.892e-09"
        "meas tran vmin min v(Q) from=3.8e-09 to=6.892e-09"
        "meas tran delay trig v(CLK) val=0.75 td=3.8e-09 rise=1 targ v(Q) val=0.75 td=3.8e-09 cross=1"
        "meas tran half when v(Q)=0.75 rise=1"
    } {
        alcorn::constraint::shiftline $line 2.5e-9
    }
} -result {{meas tran final find v(Q) at=4.392e-09} {meas tran vmin min v(Q) from=1.3e-09 to=4.392e-09} {meas tran delay trig v(CLK) val=0.75 td=1.3e-09 rise=1 targ v(Q) val=0.75 td=1.3e-09 cross=1} {meas tran half when v(Q)=0.75 rise=1}}

# A preparing edge of 31 ps must end by 2.8 ns for a READY of 7.5 ns,
# 5 ns before the trials start 0.3 ns after READY
test staged-1 {a preparing edge that leaves less than 5 ns of quiet time fails naming the title} -body {
    set ctx [chartest::context $scratch]
    lmap begin {2.76e-9 2.77e-9 7.49e-9} {
        set specs [list [list D 0 [list [list $begin rise 18.6e-12]]]]
        flowerror {alcorn::constraint::staged $ctx "toy entry" $specs 7.5e-9 {} {} 10e-9 off=0}
    }
} -result {{no error} {toy entry: a preparing edge of D leaves less than 5 ns of quiet time before the trials} {toy entry: a preparing edge of D leaves less than 5 ns of quiet time before the trials}}

test staged-2 {a source with no preparing edge keeps its start level in both decks} -body {
    set ctx [chartest::context $scratch]
    set specs [list [list D 1 {}] [list RESET_B 0 [list [list {4e-9 +} rise 18.6e-12]]] \
        [list CLK 1 [list [list 3e-9 fall 18.6e-12]]]]
    set built [alcorn::constraint::staged $ctx "toy entry" $specs 2.5e-9 {} {} 5e-9 off=0]
    lmap node {D RESET_B CLK} {
        list [chartest::points [dict get $built prep] $node] [lindex [chartest::points [dict get $built deck] $node] 1]
    }
} -result {{{0 1.5} 1.5} {{0 0.0} 0.0} {{0 1.5} 1.5}}

test staged-3 {a source starts the trial at the level of its last preparing edge} -body {
    set ctx [chartest::context $scratch]
    set fast 18.6e-12
    set specs [list \
        [list CLK 0 [list [list 0.5e-9 rise $fast] [list 1.5e-9 fall $fast] [list 2e-9 rise $fast] [list 8e-9 fall $fast]]] \
        [list D 1 [list [list 1e-9 fall $fast] [list {9e-9 -} rise $fast]]]]
    set measures [list "meas tran final find v(Q) at=9.999e-09"]
    set built [alcorn::constraint::staged $ctx "toy entry" $specs 7.5e-9 {} $measures 10e-9 off=0]
    set deck [dict get $built deck]
    list [lmap value [chartest::points $deck CLK] {format %.4g $value}] \
        [regexp -inline -line {^VD .*$} $deck] [format %.4g [dict get $built stop]] [dict get $built measures]
} -result {{0 1.5 5e-10 1.5 5.31e-10 0} {{VD D 0 PWL(0 0.0 {1.5e-09-off} 0.0 {1.5e-09-off+3.1e-11} 1.5)}} 2.5e-09 {{meas tran final find v(Q) at=2.499e-09}}}

# PULSES
# 50 % width and peak of a pulse just under, at and over one ramp (31 ps)
proc shape {level0 off} {
    set alcorn::char::swing 0.6
    set line [alcorn::constraint::pulse CLK CLK $level0 1e-9 18.6e-12 1.5]
    set points [chartest::points $line CLK $off]
    set crossings [chartest::crossings $points 0.75]
    set extreme [expr {$level0 ? min([lindex $points 3], [lindex $points 5]) : max([lindex $points 3], [lindex $points 5])}]
    list [format %.4g [expr {([lindex $crossings 1 0] - [lindex $crossings 0 0]) * 1e12}]] [format %.4g $extreme]
}

test pulse-1 {a high pulse is off wide at 50 %, a triangle below one ramp} -body {
    lmap off {15.5e-12 30e-12 31e-12 32e-12 62e-12} {shape 0 $off}
} -result {{15.5 1.125} {30 1.476} {31 1.5} {32 1.5} {62 1.5}}

test pulse-2 {a low pulse the same way down} -body {
    lmap off {15.5e-12 31e-12 62e-12} {shape 1 $off}
} -result {{15.5 0.375} {31 0} {62 0}}

test pulsedeck-1 {pulses are off wide, and the clock edge of each deck stores D high} -body {
    set ctx [chartest::context $scratch]
    set off 87e-12
    set result {}
    foreach {pin level node} {CLK high CLK CLK low CLK RESET_B low RESET_B} {
        set built [alcorn::constraint::pulsedeck $ctx $pin $level 18.6e-12 2e-9]
        set points [chartest::joined [dict get $built prep] [dict get $built deck] $node $off]
        lassign [lrange [chartest::crossings $points 0.75] end-1 end] first second
        lappend result [lindex $first 1] [format %.4g [expr {([lindex $second 0] - [lindex $first 0]) * 1e12}]] [lindex [values $built $off 0] end]
    }
    set result
} -result {rise 87 1 fall 87 1 fall 87 1}

# The clock edge that stores the 1 lies in the preparing deck, the RESET_B
# pulse in the trial deck.
test pulsedeck-2 {a RESET_B pulse finds Q at 1 and CLK and D in the side state} -body {
    set ctx [chartest::context $scratch]
    lmap side [alcorn::char::sides $ctx] {
        set built [alcorn::constraint::pulsedeck $ctx RESET_B low 18.6e-12 2e-9 $side]
        set prep [dict get $built prep]
        set deck [dict get $built deck]
        set clear [chartest::joined $prep $deck RESET_B 87e-12]
        lassign [lindex [chartest::crossings $clear 0.75] end-1] time edge
        set clock [chartest::joined $prep $deck CLK]
        set data [chartest::joined $prep $deck D]
        set first [lindex [chartest::crossings $clock 0.75] 0 0]
        list $edge [expr {[chartest::at $clock $time] > 0.75}] [expr {[chartest::at $data $time] > 0.75}] \
            [expr {[chartest::at $data $first] > 0.75 && [chartest::at $clear $first] > 0.75}]
    }
} -result {{fall 0 0 1} {fall 0 1 1} {fall 1 0 1} {fall 1 1 1}}

# JOBS
# PREDICTION
# A table whose entries lie on a plane in the slews, with every corner
# different, and one that is linear in the index of its points, as a
# table is where the points are spaced by its bend.
set axis1 {0.02 0.1 0.3 0.7}
set axis2 {0.02 0.05 0.2}
proc flat {x y} {expr {0.11 + 0.4 * $x - 0.3 * $y}}
proc stepped {x y} {
    expr {0.11 + 0.02 * [lsearch -exact $::axis1 $x] - 0.03 * [lsearch -exact $::axis2 $y]}
}
proc finished {function} {
    set done {}
    foreach i {0 1 2 3} x $::axis1 {
        foreach j {0 1 2} y $::axis2 {
            dict set done [list $i $j] [{*}$function $x $y]
        }
    }
    return $done
}
proc misses {done pairs} {
    lmap {i j} $pairs {
        set miss [expr {[alcorn::constraint::predict $::axis1 $::axis2 $done $i $j] - [dict get $done [list $i $j]]}]
        if {abs($miss) < 1e-12} {
            set miss exact
        } else {
            format %.3f $miss
        }
    }
}

# Inside the grid the plane through three neighbours is exact for any
# table bilinear in the slews. Along an edge the line over the index is
# exact for a table linear in the index, and the first step repeats its
# one neighbour, missing by the step.
test predict-1 {neighbours predict inside and on both edges} -body {
    list [misses [finished flat] {3 2 1 1 2 1}] [misses [finished stepped] {0 2 3 0 0 1 1 0}]
} -result {{exact exact exact} {exact exact 0.030 -0.020}}

test predict-2 {the first entry has no prediction without a reference} -body {
    alcorn::constraint::predict $axis1 $axis2 {} 0 0
} -result {}

# With a reference, the departure from it is extrapolated and the bend
# of the reference is kept: here the table is the reference (a bowl in the
# first slew) plus a plane. Inside, the plane of departures is exact. On
# the edge the line over the index misses the plane's departure by
# 0.080, where without the reference it misses the whole entry by 0.160.
# The first entry takes the reference's own value, 0.2742.
proc bowl {x y} {expr {0.2 + 0.5 * ($x - 0.4) * ($x - 0.4) + 0.1 * $y}}
test predict-3 {a reference keeps the bend and the neighbours give the shift} -body {
    set reference [list $axis1 $axis2 [lmap x $axis1 {lmap y $axis2 {bowl $x $y}}]]
    set done [finished {apply {{x y} {expr {[bowl $x $y] + [flat $x $y]}}}}]
    list [format %.3f [expr {[alcorn::constraint::predict $axis1 $axis2 $done 3 2 $reference] - [dict get $done {3 2}]}]] \
        [format %.3f [expr {[alcorn::constraint::predict $axis1 $axis2 $done 3 0 $reference] - [dict get $done {3 0}]}]] \
        [misses $done {3 0}] [format %.4f [alcorn::constraint::predict $axis1 $axis2 {} 0 0 $reference]]
} -result {0.000 -0.080 -0.160 0.2742}

test predict-4 {a neighbour that is not done fails} -body {
    flowerror {alcorn::constraint::predict $axis1 $axis2 {{0 0} 0.1} 1 1}
} -result {prediction: entry 0 1 is not done}

# RELAXED TRIALS
# Flip-flop classes share the relaxed trial of a clock slew, latch setup
# the one of a data slew, and rail-judged classes have none.
test relaxedkey-1 {the key of each class; a clock gate asking for no pulse has none} -body {
    lmap rule {flipflop latch_setup removal latch_hold clockgate clockgate} expect {1 1 0 1 1 0} {
        alcorn::constraint::relaxedkey [dict create rule $rule expect $expect] 0.1 2.5
    }
} -result {{clock 2.5} {pin 0.1} {} {} {clock 2.5} {}}

test relaxedkey-2 {an unknown rule fails} -body {
    flowerror {alcorn::constraint::relaxedkey {rule nokit} 0.1 2.5}
} -result {no relaxed trial is known for rule nokit}

# A latch setup table whose rows have different relaxed delays: D to Q is
# 120.7 ps at the first data slew and 261.0 ps at the last, so each row
# must carry its own, and every entry of a row the same.
test relaxed-latch {each row of a latch setup table takes its own relaxed delay} -body {
    set ctx [chartest::context [file join $scratch latch] "" {0.0186 2.5074}]
    set table [dict merge [dict get $tables setup_rise] {rule latch_setup search secant}]
    set base [file join $scratch latch setup_rise]
    alcorn::writefile [file join $base prep out.txt] "settled = 1\n"
    alcorn::writefile [file join $base prep prep.ic] ".ic v(x1.net1)=0\n"
    alcorn::writefile [file join $base relaxed pin_0p0186 result.tcl] "delay 1.207e-10"
    alcorn::writefile [file join $base relaxed pin_2p5074 result.tcl] "delay 2.61e-10"
    alcorn::writefile [file join $base relaxed rest_pin_0p0186 result.tcl] "delay 1.198e-10"
    alcorn::writefile [file join $base relaxed rest_pin_2p5074 result.tcl] "delay 2.6e-10"
    set result {}
    foreach pinslew {0.0186 2.5074} i {0 1} {
        foreach clockslew {0.0186 2.5074} j {0 1} {
            set dir [alcorn::constraint::entryjob $ctx $table $base $pinslew $clockslew 0.1 [file join $base e${i}_$j]]
            set settings [alcorn::readfile [file join $dir job.tcl]]
            lappend result [list [dict get $settings relaxed] [dict get $settings rest relaxed]]
        }
    }
    set result
} -result {{1.207e-10 1.198e-10} {1.207e-10 1.198e-10} {2.61e-10 2.6e-10} {2.61e-10 2.6e-10}}

test relaxed-missing {an entry whose relaxed trial has not run fails} -body {
    set ctx [chartest::context [file join $scratch lone] "" {0.0186}]
    set base [file join $scratch lone setup_rise]
    alcorn::writefile [file join $base prep out.txt] "settled = 1\n"
    alcorn::writefile [file join $base prep prep.ic] ".ic v(x1.net1)=0\n"
    flowerror {alcorn::constraint::entryjob $ctx [dict get $tables setup_rise] $base 0.0186 0.0186 0.1 [file join $base e0_0]}
} -result "[file join $scratch lone setup_rise relaxed clock_0p0186 result.tcl]: cannot be read"

# SEARCH
# A removal entry has no reference delay, so it bisects. A stand-in run
# disturbs Q below 50 ps of offset.
proc removalrun {offset} {
    dict create settled 1 final 0 vmin 0 vmax [expr {$offset < 50e-12 ? 1.5 : 0.01}]
}

test search-removal {a class without a reference delay bisects to 0.5 ps} -body {
    set result [alcorn::constraint::search removalrun removal {vdd 1.5 expect 0 rail 0} \
        {search secant passing high bracket {0 100e-12} predicted 40e-12}]
    list [dict get $result method] [expr {[dict get $result value] >= 50e-12 && [dict get $result value] < 50.5e-12}]
} -result {bisection 1}

# TRIALS
test once-1 {an offset just past the search's range is refused} -body {
    flowerror {alcorn::constraint::once nochannel {low -1e-9 high 1e-9} /some/entry 1.000001e-9}
} -result {/some/entry: offset 1.000001e-9 lies outside the search's range}

# A made-up flip-flop. Its preparing run closes switch SL while D is high,
# so CM holds 1.5 V at READY (1 ns), and in the trial Q ramps 10 ps long
# to v(M) from 1.1 ns, pushed out by 100 ps less off. Without the saved
# state M starts at 0 V and Q never rises. The relaxed delay is 105 ps
# from the clock at 1 ns, so the 10 % limit of 115.5 ps holds from
# off = 89.5 ps on.
set toyprep [join [list \
    "* toy flip-flop, preparing edges" \
    ".param off=0" \
    ".model latch sw vt=0.75 ron=10 roff=1e12" \
    "VCLK CLK 0 PWL(0 0)" \
    "VD D 0 PWL(0 0 0.1n 0 0.131n 1.5)" \
    "VL L 0 PWL(0 0 0.2n 0 0.231n 1.5 0.5n 1.5 0.531n 0)" \
    "SL D M L 0 latch" \
    "CM M 0 1p" \
    "BQ Q 0 V = v(M) * min(1, max(0, (time - 1.1n - max(0, 100p - off)) / 10p))" \
    "RQ Q 0 1meg" \
    ".control" "tran 1e-12 1e-9 0 5e-12" "wrnodev prep.ic" {*}[alcorn::char::settle 1e-9] ".endc" \
    ".end"] \n]

set toydeck [join {
    "* toy flip-flop"
    ".param off=0"
    ".model latch sw vt=0.75 ron=10 roff=1e12"
    ".include prep.ic"
    "VCLK CLK 0 PWL(0 0 0.9845n 0 1.0155n 1.5)"
    "VD D 0 PWL(0 1.5)"
    "VL L 0 PWL(0 0)"
    "SL D M L 0 latch"
    "CM M 0 1p"
    "BQ Q 0 V = v(M) * min(1, max(0, (time - 1.1n - max(0, 100p - off)) / 10p))"
    "RQ Q 0 1meg"
    ".end"
} \n]

# A job folder as the flow writes it, with a 5 ps step for the 10 ps ramp
proc toy {dir deck} {
    set measures [list {meas tran final find v(Q) at=1.999e-9} \
        {meas tran vmin min v(Q) from=0.9e-9 to=1.999e-9} {meas tran vmax max v(Q) from=0.9e-9 to=1.999e-9} \
        {meas tran delay trig v(CLK) val=0.75 td=0.9e-9 rise=1 targ v(Q) val=0.75 td=0.9e-9 cross=1}]
    set decks [dict create prep $::toyprep deck $deck stop 2e-9 measures $measures]
    set settings [dict create rule flipflop bracket {0 200e-12} passing high \
        relaxed 600e-12 expect 1 rail 0 low -1e-9 high 1e-9]
    alcorn::constraint::job {maxstep 5e-12 vdd 1.5} $dir $decks $settings
}

# The preparing run, as run.sh starts it
proc prepared {dir} {
    exec sh -c "cd '$dir' && ngspice -b prep.sp > prep.txt 2>&1"
    return $dir
}

# The whole job through its run.sh, as the build runs it
proc ran {dir} {
    if {[catch {exec sh -c "cd '$dir' && sh run.sh > run.out 2>&1"} message]} {
        error "$dir: run.sh failed: $message\n[alcorn::readfile [file join $dir run.out]]"
    }
    return $dir
}

test trial-1 {a bisection on a made-up flip-flop against a hand calculation} -body {
    set dir [ran [toy [file join $scratch toy] $toydeck]]
    set result [alcorn::readfile [file join $dir result.tcl]]
    list [expr {[dict get $result value] >= 89.5e-12 && [dict get $result value] <= 90e-12}] \
        [format %.4g [dict get $result relaxed relaxed]] [dict get $result halvings]
} -result {1 1.05e-10 9}

# THE CHECK'S DECISION
# The toy's boundary lies at 89.5 ps. The check's trials sit 5 ps to
# either side of a model value, after the job's own relaxed trial.
proc decided {model} {
    set dir [file join $::scratch decide [format %.0f [expr {$model * 1e12}]]]
    set measures [list {meas tran final find v(Q) at=1.999e-9} \
        {meas tran vmin min v(Q) from=0.9e-9 to=1.999e-9} {meas tran vmax max v(Q) from=0.9e-9 to=1.999e-9} \
        {meas tran delay trig v(CLK) val=0.75 td=0.9e-9 rise=1 targ v(Q) val=0.75 td=0.9e-9 cross=1}]
    set decks [dict create prep $::toyprep deck $::toydeck stop 2e-9 measures $measures]
    set settings [dict create mode decide rule flipflop offset 600e-12 passing high bracket {0 200e-12} \
        trials [list [expr {$model + 5e-12}] [expr {$model - 5e-12}]] expect 1 rail 0 low -1e-9 high 1e-9]
    ran [alcorn::constraint::job {maxstep 5e-12 vdd 1.5} $dir $decks $settings]
    set outcomes [dict get [alcorn::readfile [file join $dir result.tcl]] outcomes]
    list $outcomes [alcorn::verify::decide {*}$outcomes]
}

test decide-toy {models 4.5 ps to either side of the boundary are within, 5.5 ps are not} -body {
    lmap model {85e-12 84e-12 94e-12 95e-12} {decided $model}
} -result {{{pass fail} within} {{fail fail} miss} {{pass fail} within} {{pass pass} miss}}

test trial-2 {a folder without job.tcl} -body {
    file mkdir [file join $scratch nojob]
    flowerror {alcorn::cmd::trial [file join $scratch nojob]}
} -result "[file join $scratch nojob job.tcl]: cannot be read"

test trial-3 {ngspice ending before the marker names the entry} -body {
    set deck [string map {".end" ".control\ntran 1n 20u\nquit\n.endc\n.end"} $toydeck]
    set dir [prepared [toy [file join $scratch quits] $deck]]
    flowerror {alcorn::cmd::trial $dir}
} -match glob -result "*[file join $scratch quits]*ngspice ended before the marker*"

# A folder whose preparing run went wrong never reaches its trials
test trial-4 {a preparing run that printed an ngspice error} -body {
    set dir [prepared [toy [file join $scratch preperror] $toydeck]]
    set path [file join $dir prep.txt]
    set text [string map [list "Node data saved" "doAnalyses: TRAN:  Timestep too small; time = 5.1e-10, timestep = 1.25e-22: trouble with node \"m\"\nNode data saved"] \
        [alcorn::readfile $path]]
    alcorn::writefile $path $text
    flowerror {alcorn::cmd::trial $dir}
} -match glob -result "[file join $scratch preperror prep.txt] line *: ngspice error: 'doAnalyses: TRAN:  Timestep too small*'"

test trial-5 {a preparing run without the settle flag} -body {
    set dir [prepared [toy [file join $scratch prepshort] $toydeck]]
    set path [file join $dir prep.txt]
    alcorn::writefile $path [string map [list "settled = 1\n" ""] [alcorn::readfile $path]]
    flowerror {alcorn::cmd::trial $dir}
} -match glob -result "[file join $scratch prepshort prep.txt] line *: block ends without the settle flag (settled = 1)"

test trial-6 {a preparing run that left no prep.ic} -body {
    set dir [prepared [toy [file join $scratch prepless] $toydeck]]
    file delete [file join $dir prep.ic]
    flowerror {alcorn::cmd::trial $dir}
} -result "[file join $scratch prepless]: the preparing run wrote no prep.ic"

test session-1 {a session whose ngspice has already ended fails as a flow error naming the deck} -body {
    set dir [prepared [toy [file join $scratch ended] [string map {".end" ".control\nquit\n.endc\n.end"} $toydeck]]]
    set channel [alcorn::session::open [file join $dir deck.sp]]
    after 1000
    set message [flowerror {alcorn::session::send $channel {{tran 1p 1n}}}]
    alcorn::session::close $channel
    set message
} -match glob -result "*[file join $scratch ended deck.sp]*"

# DIRECT SIMULATIONS
# Recorded entries of a characterisation run of sg13g2_dfrbp_1 at
# typ_1p50V_25C (slews 18.6 ps, ramps 31 ps, 1 fF loads), each checked by
# a deck of our own 5 ps either side of the entry, next to a relaxed
# offset. A flip-flop trial passes when Q settles at the expected rail with
# a clock-to-Q delay no more than 10 % over the relaxed one, and a trial
# that must leave Q low passes when Q stays within 10 % of VSS. The
# RESET_B pulse was recorded with CLK low and D high, the state CLK0_D1.
set direct {
    setup_rise/e0_0 {
        kind flipflop expect 1 relaxed 600e-12 from 1.4e-9 stop 2.7e-9 trigger 1
        sources {
            "VCLK CLK 0 PWL(0 0 1.4845n 0 1.5155n 1.5)"
            "VD D 0 PWL(0 0 {1.4845n-off} 0 {1.5155n-off} 1.5)"
            "VRESET_B RESET_B 0 PWL(0 0 0.1n 0 0.131n 1.5)"
        }
    }
    hold_rise/e0_0 {
        kind flipflop expect 0 relaxed 600e-12 from 1.9e-9 stop 3.2e-9 trigger 2
        sources {
            "VCLK CLK 0 PWL(0 0 0.5n 0 0.531n 1.5 1n 1.5 1.031n 0 1.9845n 0 2.0155n 1.5)"
            "VD D 0 PWL(0 1.5 1.2n 1.5 1.231n 0 {1.9845n+off} 0 {2.0155n+off} 1.5)"
            "VRESET_B RESET_B 0 PWL(0 0 0.1n 0 0.131n 1.5)"
        }
    }
    recovery_rise/e0_0 {
        kind flipflop expect 1 relaxed 600e-12 from 1.4e-9 stop 2.7e-9 trigger 1
        sources {
            "VCLK CLK 0 PWL(0 0 1.4845n 0 1.5155n 1.5)"
            "VD D 0 1.5"
            "VRESET_B RESET_B 0 PWL(0 0 {1.4845n-off} 0 {1.5155n-off} 1.5)"
        }
    }
    removal_rise/e0_0 {
        kind low from 1.4845e-9 stop 3e-9
        sources {
            "VCLK CLK 0 PWL(0 0 1.4845n 0 1.5155n 1.5)"
            "VD D 0 1.5"
            "VRESET_B RESET_B 0 PWL(0 0 {1.4845n+off} 0 {1.5155n+off} 1.5)"
        }
    }
    pulse/CLK_high/s0p0186 {
        kind flipflop expect 1 relaxed 1e-9 from 1.4e-9 stop 3.5e-9 trigger 1
        sources {
            "VCLK CLK 0 PWL(0 0 1.4845n 0 1.5155n 1.5 {1.4845n+off} 1.5 {1.5155n+off} 0)"
            "VD D 0 1.5"
            "VRESET_B RESET_B 0 PWL(0 0 0.1n 0 0.131n 1.5)"
        }
    }
    pulse/RESET_B_low/CLK0_D1/s0p0186 {
        kind low from 3e-9 stop 4e-9
        sources {
            "VCLK CLK 0 PWL(0 0 0.5n 0 0.531n 1.5 1n 1.5 1.031n 0)"
            "VD D 0 1.5"
            "VRESET_B RESET_B 0 PWL(0 0 0.1n 0 0.131n 1.5 1.4845n 1.5 1.5155n 0 {1.4845n+off} 0 {1.5155n+off} 1.5)"
        }
    }
}

proc directdeck {name spec} {
    set value [alcorn::char::entry [file join $::recorded $name]]
    set offsets [list [expr {$value + 5e-12}] [expr {$value - 5e-12}]]
    if {[dict get $spec kind] eq "flipflop"} {
        set offsets [linsert $offsets 0 [dict get $spec relaxed]]
    }
    set stop [dict get $spec stop]
    set lines [list "* $name checked by hand" \
        ".lib [alcorn::pdk libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
        ".include [file join $::casedir char sg13g2_dfrbp_1.spice]" \
        ".temp 25" ".option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16" \
        ".param off=[lindex $offsets 0]" "VVDD VDD 0 1.5" "VVSS VSS 0 0" \
        "X1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1" {*}[dict get $spec sources] \
        "CQ Q 0 1f" "CQ_N Q_N 0 1f" ".control"]
    set index 0
    foreach off $offsets {
        if {$index > 0} {
            lappend lines "alterparam off=$off" reset
        }
        lappend lines "tran 1p $stop 0 10p" [format "meas tran final_%d find v(Q) at=%g" $index [expr {$stop - 10e-12}]]
        if {[dict get $spec kind] eq "flipflop"} {
            lappend lines [format "meas tran delay_%d trig v(CLK) val=0.75 rise=%d targ v(Q) val=0.75 td=%g cross=1" \
                $index [dict get $spec trigger] [dict get $spec from]]
        } else {
            lappend lines [format "meas tran vmax_%d max v(Q) from=%g to=%g" $index [dict get $spec from] [expr {$stop - 10e-12}]]
        }
        incr index
    }
    lappend lines .endc .end
    set dir [file join $::scratch direct [string map {/ _} $name]]
    alcorn::writefile [file join $dir deck.sp] "[join $lines \n]\n"
    alcorn::session::spiceinit $dir
    return $dir
}

# All decks run on first use, one ngspice at a time; ngspice must be
# there and end cleanly.
proc simulated {name} {
    global simulations
    if {![info exists simulations]} {
        set simulations {}
        dict for {entry spec} $::direct {
            set dir [directdeck $entry $spec]
            if {[catch {exec sh -c "cd '$dir' && exec ngspice -b deck.sp" 2>@1} text]} {
                dict set simulations $entry [list error "ngspice failed on $entry: $text"]
                continue
            }
            set figures {}
            foreach {line key value} [regexp -all -inline -line {^(\w+_\d)\s*=\s*(\S+)} $text] {
                dict set figures $key $value
            }
            dict set simulations $entry [list figures $figures]
        }
    }
    set outcome [dict get $simulations $name]
    if {[dict exists $outcome error]} {
        error [dict get $outcome error]
    }
    return [dict get $outcome figures]
}

proc verdicts {name} {
    set spec [dict get $::direct $name]
    set figures [simulated $name]
    set result {}
    if {[dict get $spec kind] eq "flipflop"} {
        if {![dict exists $figures delay_0]} {
            error "$name: the relaxed trial has no output edge"
        }
        set limit [expr {1.1 * [dict get $figures delay_0]}]
        set rail [expr {1.5 * [dict get $spec expect]}]
        foreach index {1 2} {
            if {![dict exists $figures final_$index]} {
                error "$name: trial $index has no final value"
            }
            set settled [expr {abs([dict get $figures final_$index] - $rail) <= 0.15}]
            set prompt [expr {[dict exists $figures delay_$index] && [dict get $figures delay_$index] <= $limit}]
            lappend result [expr {$settled && $prompt ? "pass" : "fail"}]
        }
    } else {
        foreach index {0 1} {
            if {![dict exists $figures vmax_$index]} {
                error "$name: trial $index has no maximum"
            }
            lappend result [expr {[dict get $figures vmax_$index] <= 0.15 ? "pass" : "fail"}]
        }
    }
    return $result
}

test direct-1 {setup_rise entry: passes 5 ps above, fails 5 ps below} -body {
    verdicts setup_rise/e0_0
} -result {pass fail}

test direct-2 {hold_rise entry: passes 5 ps above, fails 5 ps below} -body {
    verdicts hold_rise/e0_0
} -result {pass fail}

test direct-3 {recovery_rise entry: passes 5 ps above, fails 5 ps below} -body {
    verdicts recovery_rise/e0_0
} -result {pass fail}

test direct-4 {removal_rise entry: passes 5 ps above, fails 5 ps below} -body {
    verdicts removal_rise/e0_0
} -result {pass fail}

test direct-5 {high CLK pulse width: passes 5 ps wider, fails 5 ps narrower} -body {
    verdicts pulse/CLK_high/s0p0186
} -result {pass fail}

test direct-6 {low RESET_B pulse width: passes 5 ps wider, fails 5 ps narrower} -body {
    verdicts pulse/RESET_B_low/CLK0_D1/s0p0186
} -result {pass fail}

# STAGED AGAINST SINGLE DECK
# The hold_rise entry at 18.6 ps and 18.6 ps is found by its staged job,
# with the bracket centred on the recorded value. Then the staged trial
# deck and one deck that runs the same edges from time 0 are each judged
# 2 ps either side of the found value, against their own relaxed trial.
# MOVED is how far the single deck lies behind the trial's own time.
proc judgements {deck settings offsets moved} {
    set dir [file dirname $deck]
    set channel [alcorn::session::open $deck]
    set run [list apply {{channel settings dir moved offset} {
        set commands {}
        foreach line [alcorn::constraint::commands [dict get $settings window] $offset [dict get $settings step]] {
            if {[regexp {^tran (\S+) (\S+) (.*)$} $line -> first stop rest]} {
                set stop [expr {$stop + $moved}]
                set line "tran $first [format %.6g $stop] $rest"
            } elseif {[string match "if tlast ge *" $line]} {
                set line [lindex [alcorn::char::settle $stop] 1]
            }
            lappend commands [alcorn::constraint::shiftline $line [expr {-$moved}]]
        }
        set text [alcorn::session::send $channel $commands "$dir offset $offset"]
        dict get [alcorn::outcome::parse $text "$dir offset $offset"] figures
    }} $channel $settings $dir $moved]
    try {
        set params [dict create vdd [dict get $settings vdd] expect [dict get $settings expect] rail 0]
        set figures [{*}$run [alcorn::constraint::relaxed 18.6e-12 18.6e-12]]
        if {![dict exists $figures delay]} {
            error "$dir: the relaxed trial has no output edge"
        }
        dict set params relaxed [dict get $figures delay]
        if {[alcorn::outcome::judge $figures [dict get $settings rule] $params] ne "pass"} {
            error "$dir: the relaxed trial fails"
        }
        set result [lmap offset $offsets {
            alcorn::outcome::judge [{*}$run $offset] [dict get $settings rule] $params
        }]
    } finally {
        alcorn::session::close $channel
    }
    return $result
}

test single-1 {the staged trial and a single deck agree 2 ps either side of a hold_rise value} -body {
    set ctx [chartest::context $scratch [file join $casedir char sg13g2_dfrbp_1.spice]]
    set guess [expr {[alcorn::char::entry [file join $recorded hold_rise e0_0]] * 1e9}]
    set table [dict get $tables hold_rise]
    set base [file join $scratch single hold_rise]
    ran [alcorn::constraint::prepjob $ctx $table $base]
    ran [alcorn::constraint::relaxedjob $ctx $table $base {clock 0.0186}]
    ran [alcorn::constraint::relaxedjob $ctx $table $base {clock 0.0186} rest]
    set dir [ran [alcorn::constraint::entryjob $ctx $table $base 0.0186 0.0186 $guess [file join $base e0_0]]]
    set value [alcorn::char::entry $dir clocked]
    set offsets [list [expr {$value + 2e-12}] [expr {$value - 2e-12}]]
    set settings [alcorn::readfile [file join $dir job.tcl]]
    set staged [judgements [file join $dir deck.sp] $settings $offsets 0]

    # the same edges from time 0
    set prep [alcorn::readfile [file join $base prep deck.sp]]
    set ready [chartest::ready $prep]
    set deck [file join $dir single deck.sp]
    alcorn::writefile $deck [chartest::single $prep [alcorn::readfile [file join $dir deck.sp]]]
    alcorn::session::spiceinit [file dirname $deck]
    list $staged [judgements $deck $settings $offsets $ready]
} -result {{pass fail} {pass fail}}

# A trial starts from the saved state through an operating point: with
# uic the models' own nodes would start at zero and Q would jump.
test staged-4 {the trial tran line runs an operating point on the saved state} -body {
    set ctx [chartest::context $scratch]
    set built [alcorn::constraint::deck $ctx [dict get $tables removal_rise] 18.6e-12 2.5074e-9]
    set tran [lsearch -inline -glob [alcorn::constraint::commands [dict get $built window] 1e-10 5e-11] "tran *"]
    list [string match "tran *" $tran] [string match "* uic" $tran] \
        [string match "*\n.include prep.ic\n*" [dict get $built deck]]
} -result {1 0 1}

# CLEANUP
foreach name {centre last values story shape toy decided removalrun prepared ran directdeck simulated verdicts judgements flat stepped finished misses bowl statedfolder} {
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
