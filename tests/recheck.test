source [file join [file dirname [info script]] helpers.tcl]
source [file join $casedir char support.tcl]
set globals [info globals]

set cases [file join $casedir verify recheck]
source [file join $cases hold.tcl]
set scratch [chartest::scratch recheck]
set cellnames {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1 sg13g2_sdfbbp_1}

# QUIET TIME
# Read back from a job folder: the PWL corners of every source at OFF,
# each ramp as {node start end moves}, where moves says that its times
# hold the offset (every trial ramp, whose clock edge moves with it).
proc ramps {deck off} {
    set result {}
    foreach line [split $deck \n] {
        if {![regexp {^V(\S+) (\S+) 0 PWL\((.*)\)$} $line -> name node text]} continue
        set words $text
        set values [lmap word [chartest::points $deck $node $off] {expr {$word}}]
        foreach {t0 v0} [lrange $values 0 end-2] {t1 v1} [lrange $values 2 end] \
            {w0 x0} [lrange $words 0 end-2] {w1 x1} [lrange $words 2 end] {
            if {$t1 eq "" || $v0 == $v1} continue
            lappend result [list $node $t0 $t1 [expr {[string match *off* $w0] || [string match *off* $w1]}]]
        }
    }
    return [lsort -real -index 1 $result]
}

# The quiet time from the end of the clock's last preparing ramp to the
# first trial ramp, the other pins whose preparing ramps end after the
# clock's, and the end of the last ramp
proc clockquiet {ramps clock} {
    set end {}
    set first {}
    set busy 0.0
    foreach ramp $ramps {
        lassign $ramp node start stop moves
        set busy [expr {max($busy, $stop)}]
        if {$moves} {
            set first [expr {$first eq {} ? $start : min($first, $start)}]
        } elseif {$node eq $clock} {
            set end [expr {$end eq {} ? $stop : max($end, $stop)}]
        }
    }
    set late [lsort -unique [lmap ramp $ramps {
        lassign $ramp node start stop moves
        expr {!$moves && $end ne {} && $stop > $end + 1e-15 ? $node : [continue]}
    }]]
    return [list [expr {$end eq {} ? {} : $first - $end}] $late $busy]
}

# Every deck at the largest slews of its table, in both histories, at
# both ends of its job's offset range: the clocked quiet times seen, and
# the decks that break a rule
proc survey {cellname} {
    set ctx [chartest::corner $cellname slow_1p08V_125C]
    set clock [dict get $ctx cell clock]
    set jobs {}
    foreach history {clocked rest} {
        dict for {name table} [alcorn::constraint::tables [dict get $ctx cell]] {
            lassign [dict get $ctx grids $name] index1 index2
            lappend jobs "$name $history" [alcorn::recheck::constraintjob $ctx $table [list [lindex $index1 end] [lindex $index2 end]] \
                0.0 bisect [file join $::scratch survey $cellname $name $history] $history]
        }
        set slew [lindex [dict get $ctx grids pulse] 0 end]
        dict for {name table} [alcorn::recheck::pulsetables $ctx] {
            foreach side [dict get $table sides] {
                lappend jobs "$name [join $side] $history" [alcorn::recheck::pulsejob $ctx [dict get $table pin] [dict get $table level] \
                    $side $slew 0.3 bisect [file join $::scratch survey $cellname $name [alcorn::char::sidename $side] $history] $history]
            }
        }
    }
    set quiets {}
    set wrong {}
    foreach {name dir} $jobs {
        set deck [alcorn::readfile [file join $dir deck.sp]]
        set settings [alcorn::readfile [file join $dir job.tcl]]
        set rest [string match "* rest" $name]
        set held [regexp -all -inline -line {^\s*\.(?:ic|nodeset)\M.*$} $deck]
        if {[regexp -nocase {\muic\M} $deck] || (!$rest && $held ne {})
            || [lsearch -not -regexp $held {^\.ic v\(x1\.a_\d+_\d+\.[nt]\d+\)=[0-9.]+$}] >= 0} {
            lappend wrong "$name: saved state"
        }
        if {$rest != [dict exists $settings start]} {
            lappend wrong "$name: start levels in the wrong history"
        }
        foreach off [list [dict get $settings low] [dict get $settings high]] {
            lassign [clockquiet [ramps $deck $off] $clock] quiet late busy
            if {$rest && $quiet ne {}} {
                lappend wrong "$name: a preparing edge at rest"
            }
            if {!$rest} {
                lappend quiets [format %.6f [expr {$quiet * 1e9}]]
            }
            if {$busy >= [dict get $settings stop]} {
                lappend wrong "$name: stops before its last ramp at $off"
            }
        }
    }
    return [list [lsort -unique $quiets] $wrong [expr {[llength $jobs] / 4}]]
}

foreach cellname $cellnames {
    test quiet-$cellname "every clocked check deck of $cellname ends its cycle exactly 5 ns before the trial, and every rest deck starts from its operating point" -body {
        survey $cellname
    } -match glob -result {5.000000 {} *}
}

test quiet-count {the survey reaches the views, the preset, the non-sequential tables, the clear of the latch and every pulse state} -body {
    lmap cellname {sg13g2_dllrq_1 sg13g2_sdfbbp_1} {lindex [survey $cellname] 2}
} -result {8 32}

# The asserted decks of the flip-flops' clear and preset: the pin's fall is
# the only preparing ramp and ends exactly 5 ns before the trial, CLK has
# none, D stands at the other value, the closed slave is held at it while
# the operating point is found, and the outputs must start there.
proc asserted {cellname name} {
    set ctx [chartest::corner $cellname slow_1p08V_125C]
    set cell [dict get $ctx cell]
    set table [dict get [alcorn::constraint::tables $cell] $name]
    set dir [alcorn::recheck::constraintjob $ctx $table {2.5074 2.5074} 0.0 bisect \
        [file join $::scratch asserted $cellname $name] asserted]
    set deck [alcorn::readfile [file join $dir deck.sp]]
    set settings [alcorn::readfile [file join $dir job.tcl]]
    set pin [dict get $table pin]
    set quiets {}
    foreach off [list [dict get $settings low] [dict get $settings high]] {
        set ramps [ramps $deck $off]
        lassign [clockquiet $ramps $pin] quiet late
        lappend quiets [format %.6f [expr {$quiet * 1e9}]] $late
        lappend quiets [lmap ramp $ramps {expr {[lindex $ramp 3] ? [continue] : [lindex $ramp 0]}}]
    }
    list [lsort -unique $quiets] [lindex [chartest::points $deck [dict get $cell data]] 1] \
        [regexp -all -line {^\.ic } $deck] [dict get $settings start]
}

test quiet-asserted {every asserted check deck clears or sets Q 5 ns before the trial with no clock edge, from a held operating point} -body {
    lmap {cellname name} {sg13g2_dfrbp_1 recovery_rise sg13g2_dfrbp_2 removal_rise
            sg13g2_sdfbbp_1 removal_rise sg13g2_sdfbbp_1 recovery_rise_SET_B} {
        asserted $cellname $name
    }
} -result {{{{} 5.000000 RESET_B} 1.08 4 {Q 1 Q_N 0}} {{{} 5.000000 RESET_B} 1.08 4 {Q 1 Q_N 0}} {{{} 5.000000 RESET_B} 1.08 4 {Q 1 Q_N 0}} {{{} 5.000000 SET_B} 0.0 4 {Q 0 Q_N 1}}}

test asserted-other {a table that is not a clear's or preset's recovery or removal has no asserted deck} -body {
    set ctx [chartest::corner sg13g2_dfrbp_1 slow_1p08V_125C]
    set table [dict get [alcorn::constraint::tables [dict get $ctx cell]] hold_rise]
    list [flowerror {alcorn::recheck::sources $ctx $table 1e-10 1e-10 asserted}] \
        [flowerror {alcorn::recheck::sources $ctx [dict get [alcorn::constraint::tables [dict get $ctx cell]] removal_rise] 1e-10 1e-10 nokit}] \
        [lmap cellname {sg13g2_dfrbp_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1} {
            set cell [alcorn::cell::load $cellname]
            dict map {name table} [alcorn::constraint::tables $cell] {
                expr {"asserted" in [alcorn::recheck::histories $cell $table] ? 1 : [continue]}
            }
        }]
} -result {{check deck: hold_rising of D has no asserted history} {check deck: history must be clocked, rest or asserted, not 'nokit'} {{recovery_rise 1 removal_rise 1} {} {recovery_rise 1 removal_rise 1 recovery_rise_SET_B 1 removal_rise_SET_B 1}}}

# The pin that the cycle writes with, as {pin start {dir ...} inside}: its
# level at the operating point, its preparing edges, and whether each of
# them lies between the clock's two preparing edges
proc written {cellname name history} {
    set ctx [chartest::corner $cellname slow_1p08V_125C]
    set cell [dict get $ctx cell]
    set table [dict get [alcorn::constraint::tables $cell] $name]
    set sources [dict get [alcorn::recheck::sources $ctx $table 2.5074e-9 2.5074e-9 $history] sources]
    set pin [expr {[dict get $table pin] eq [dict get $cell data] ? [dict get $cell data] : [dict get $table pin]}]
    set clock [lindex $sources [lsearch -index 0 $sources [dict get $cell clock]] 2]
    set source [lindex $sources [lsearch -index 0 $sources $pin]]
    list $pin [lindex $source 1] [lmap edge [lindex $source 2] {
        list [lindex $edge 1] [expr {[lindex $edge 0] > [lindex $clock 0 0] && [lindex $edge 0] < [lindex $clock 1 0]}]
    }]
}

test written-1 {the check's cycle writes the stored value over the other one; from rest the pin stands at it} -body {
    lmap {cellname name} {sg13g2_dlhq_1 hold_fall sg13g2_dlhq_1 setup_rise sg13g2_dllrq_1 removal_rise sg13g2_dfrbp_1 recovery_rise
            sg13g2_dfrbp_1 removal_rise sg13g2_sdfbbp_1 removal_rise_SET_B} {
        list [written $cellname $name clocked] [written $cellname $name rest]
    }
} -result {{{D 0 {{rise 1}}} {D 1 {}}} {{D 1 {{fall 1}}} {D 0 {}}} {{RESET_B 1 {{fall 1}}} {RESET_B 0 {}}} {{RESET_B 1 {{fall 1}}} {RESET_B 0 {}}} {{RESET_B 1 {{fall 1}}} {RESET_B 0 {}}} {{SET_B 1 {{fall 1}}} {SET_B 0 {}}}}

proc shortdeck {cellname name quiet} {
    set ctx [chartest::corner $cellname slow_1p08V_125C]
    set table [dict get [alcorn::constraint::tables [dict get $ctx cell]] $name]
    alcorn::recheck::deck $ctx $table 2.5074e-9 2.5074e-9 -1e-9 5e-9 clocked $quiet
}

test quiet-short {a deck whose cycle ends 4.9 ns or 5.1 ns before the trial is refused, at 5 ns it is built} -body {
    list [flowerror {shortdeck sg13g2_dfrbp_1 hold_rise 4.9e-9}] \
        [flowerror {shortdeck sg13g2_dllrq_1 removal_rise 5.1e-9}] \
        [flowerror {shortdeck sg13g2_lgcp_1 setup_rise 4.9e-9}] \
        [dict exists [shortdeck sg13g2_dfrbp_1 hold_rise 5e-9] deck]
} -result {{sg13g2_dfrbp_1 hold_rising D rise, slews 2.5074e-09 2.5074e-09, clocked: 4.9000 ns of quiet time after the last edge of CLK at offset -1.0000 ns, not 5 ns} {sg13g2_dllrq_1 removal_rising RESET_B rise, slews 2.5074e-09 2.5074e-09, clocked: 5.1000 ns of quiet time after the last edge of GATE_N at offset -1.0000 ns, not 5 ns} {sg13g2_lgcp_1 setup_rising GATE rise, slews 2.5074e-09 2.5074e-09, clocked: 4.9000 ns of quiet time after the last edge of CLK at offset -1.0000 ns, not 5 ns} 1}

test quiet-short-pulse {a pulse deck whose cycle ends 4.9 ns before the pulse is refused} -body {
    set ctx [chartest::corner sg13g2_dfrbp_1 slow_1p08V_125C]
    flowerror {alcorn::recheck::pulsedeck $ctx RESET_B low 2.5074e-9 1e-12 5e-9 {CLK 1 D 0} clocked 4.9e-9}
} -result {sg13g2_dfrbp_1 min_pulse_width RESET_B low CLK 1 D 0, slew 2.5074e-09, clocked: 4.9000 ns of quiet time after the last edge of CLK at offset 0.0010 ns, not 5 ns}

# RECORDED TRIALS
# The hold of D rising on sg13g2_dfrbp_1 at slow_1p08V_125C, slews 2.5074
# ns and 2.5074 ns, in the clocked history: the single-history library
# gave -0.3976 ns, and 5 ns after the cycle Q still falls cleanly at
# -0.4026 ns, so the failing-side trial passes. Written by record.tcl
# beside the case; trial0.out is the relaxed trial.
proc replay {dir blocks} {
    rename alcorn::session::open alcorn::session::realopen
    rename alcorn::session::send alcorn::session::realsend
    rename alcorn::session::close alcorn::session::realclose
    set ::blocks $blocks
    proc alcorn::session::open {deck} {return replayed}
    proc alcorn::session::send {channel commands args} {
        set text [lindex $::blocks 0]
        set ::blocks [lrange $::blocks 1 end]
        return $text
    }
    proc alcorn::session::close {channel} {}
    try {
        alcorn::cmd::trial $dir
    } finally {
        rename alcorn::session::open {}
        rename alcorn::session::send {}
        rename alcorn::session::close {}
        rename alcorn::session::realopen alcorn::session::open
        rename alcorn::session::realsend alcorn::session::send
        rename alcorn::session::realclose alcorn::session::close
    }
    return [alcorn::readfile [file join $dir result.tcl]]
}

proc recorded {{number {}} {line {}}} {
    set blocks [lmap k {0 1 2} {alcorn::readfile [file join $::cases trial$k.out]}]
    if {$number ne {}} {
        set lines [split [lindex $blocks 2] \n]
        lset blocks 2 [join [lreplace $lines $number-1 $number-1 $line] \n]
    }
    return $blocks
}

proc replayed {name {number {}} {line {}}} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    file copy -force [file join $::cases job.tcl] [file join $dir job.tcl]
    replay $dir [recorded $number $line]
}

test recorded-job {the recording is of the deck that the check builds today} -body {
    set dir [holdjob [file join $scratch hold] [chartest::corner sg13g2_dfrbp_1 slow_1p08V_125C]]
    list [expr {[alcorn::readfile [file join $dir job.tcl]] eq [alcorn::readfile [file join $cases job.tcl]]}] \
        [file exists [file join $dir prep.ic]] [dict get [alcorn::readfile [file join $dir job.tcl]] trials]
} -result {1 0 {-3.926e-10 -4.026e-10}}

test recorded-decision {the library's hold misses on the failing side} -body {
    set result [replayed decision]
    set outcomes [dict get $result outcomes]
    set plan [alcorn::recheck::plan [list [list $outcomes]]]
    list $outcomes [alcorn::verify::decide {*}$outcomes] [dict get $plan sides] \
        [format %.1f [expr {1e12 * [dict get $result relaxed relaxed]}]]
} -result {{pass pass} miss failing 818.2}

test recorded-garbled {a garbled line of a recorded trial names the job, offset and line} -body {
    set lines [split [lindex [recorded] 2] \n]
    set number [expr {[lsearch -regexp $lines {^final\s*=}] + 1}]
    flowerror {replayed garbled $number "final =  1.0x8e-02"}
} -match glob -result "[file join $scratch garbled] offset -4.026e-10 line *: cannot read figure final: 'final =  1.0x8e-02'"

test recorded-missing {a job without its settings names the file} -body {
    file mkdir [file join $scratch nosettings]
    flowerror {replay [file join $scratch nosettings] [recorded]}
} -result "[file join $scratch nosettings job.tcl]: cannot be read"

# A MADE-UP FLIP-FLOP FROM REST
# Q ramps 10 ps long from 1.1 ns, pushed out by 100 ps less off. The
# relaxed delay is 105 ps from the clock at 1 ns, so the 10 % limit of
# 115.5 ps holds from off = 89.5 ps on. No state is saved.
set toydeck [join {
    "* toy flip-flop from rest"
    ".param off=0"
    "VCLK CLK 0 PWL(0 0 0.9845n 0 1.0155n 1.5)"
    "BQ Q 0 V = 1.5 * min(1, max(0, (time - 1.1n - max(0, 100p - off)) / 10p))"
    "RQ Q 0 1meg"
    ".end"
} \n]

proc toyjob {name kind model} {
    set measures [list "tran 1e-12 2e-9 0 5e-12" {meas tran final find v(Q) at=1.999e-9} \
        {meas tran vmin min v(Q) from=0.9e-9 to=1.999e-9} {meas tran vmax max v(Q) from=0.9e-9 to=1.999e-9} \
        {meas tran delay trig v(CLK) val=0.75 td=0.9e-9 rise=1 targ v(Q) val=0.75 td=0.9e-9 cross=1}]
    set settings [alcorn::recheck::settings {vdd 1.5} [dict create stop 2e-9 commands $measures] $kind $model \
        600e-12 [alcorn::bisect::around $model] -1e-9 1e-9 flipflop 1 0]
    set dir [alcorn::recheck::job [file join $::scratch toy $name] $::toydeck $settings]
    if {[catch {exec sh -c "cd '$dir' && taskset -c 6,7 sh run.sh > run.out 2>&1"} message]} {
        error "$dir: run.sh failed: $message\n[alcorn::readfile [file join $dir run.out]]"
    }
    alcorn::readfile [file join $dir result.tcl]
}

test toy-decide {from rest, models 4.5 ps to either side of the boundary are within, 5.5 ps are not} -body {
    lmap model {85e-12 84e-12 94e-12 95e-12} {
        set outcomes [dict get [toyjob [format %.0f [expr {$model * 1e12}]] decide $model] outcomes]
        list $outcomes [alcorn::verify::decide {*}$outcomes]
    }
} -result {{{pass fail} within} {{fail fail} miss} {{pass fail} within} {{pass pass} miss}}

test toy-bisect {from rest, a bisection stops within 1 ps of the boundary} -body {
    set result [toyjob bisect bisect 100e-12]
    list [expr {[dict get $result value] >= 89.5e-12 && [dict get $result value] <= 90.5e-12}] \
        [expr {[lindex [dict get $result bracket] 1] - [lindex [dict get $result bracket] 0] <= 1e-12}] \
        [dict get $result halvings]
} -result {1 1 6}

test toy-saved {a job that keeps saved state is still refused without prep.ic} -body {
    set dir [file join $scratch toy saved]
    file mkdir $dir
    alcorn::writefile [file join $dir job.tcl] [dict remove [alcorn::readfile [file join $scratch toy 85 job.tcl]] saved]
    flowerror {alcorn::cmd::trial $dir}
} -result "[file join $scratch toy saved]: the preparing run wrote no prep.ic"

# DECISIONS OF A TABLE
# Per point the {passing failing} outcomes of each view
test plan-views {two views: one fails on the failing side, in both orders, and one fails on the passing side} -body {
    lmap outcomes {
        {{{pass fail} {pass pass}}}
        {{{pass pass} {pass fail}}}
        {{{pass fail} {fail fail}}}
        {{{fail fail} {pass fail}}}
        {{{pass pass} {pass pass}}}
    } {
        set plan [alcorn::recheck::plan $outcomes]
        list [dict get $plan verdicts] [dict get $plan sides]
    }
} -result {{within {{}}} {within {{}}} {miss passing} {miss passing} {miss failing}}

# Each history is a view of its own. At a pair where the clocked history
# passes on both sides of the model (its boundary 6 ps below it) and the
# rest history fails on both (its boundary 6 ps above), the passing trial
# fails in rest: a miss on the passing side, whichever history comes
# first. Where rest lies 8 ps below clocked and the model 1 ps above the
# clocked boundary, rest passes both trials and clocked decides: within.
test plan-histories {clocked passes and rest fails on the passing side is a miss; rest 8 ps below clocked is within} -body {
    set decide [list apply {{boundary model} {
        lmap offset [list [expr {$model + 5}] [expr {$model - 5}]] {expr {$offset >= $boundary ? "pass" : "fail"}}
    }}]
    set result {}
    foreach {clocked rest model} {94 106 100  106 94 100  99 91 100} {
        set outcomes [list [list [{*}$decide $clocked $model] [{*}$decide $rest $model]]]
        set plan [alcorn::recheck::plan $outcomes]
        lappend result [list [lindex $outcomes 0] [dict get $plan verdicts] [dict get $plan sides]]
    }
    set result
} -result {{{{pass pass} {fail fail}} miss passing} {{{fail fail} {pass pass}} miss passing} {{{pass fail} {pass pass}} within {{}}}}

set manymisses {
    {{pass fail}} {{fail fail}} {{pass fail}} {{pass pass}} {{fail fail}}
    {{pass pass}} {{fail pass}} {{pass fail}} {{pass pass}}
}

test plan-many {many misses bisect the first pair and the first miss on each side, and list the rest} -body {
    set plan [alcorn::recheck::plan $manymisses]
    list [dict get $plan bisect] [dict get $plan listed] [dict get $plan sides]
} -result {{0 1 3} {4 5 6 8} {{} passing {} failing passing failing passing {} failing}}

test plan-first {a first pair that misses is the figure and the first miss of its side} -body {
    set plan [alcorn::recheck::plan {{{pass pass}} {{pass pass}} {{fail fail}} {{fail fail}}}]
    list [dict get $plan bisect] [dict get $plan listed]
} -result {{0 2} {1 3}}

test plan-every {every pair is bisected on request, and none is listed} -body {
    set plan [alcorn::recheck::plan $manymisses 1]
    list [dict get $plan bisect] [dict get $plan listed]
} -result {{0 1 2 3 4 5 6 7 8} {}}

test plan-bad {an outcome that is neither pass nor fail stops the check} -body {
    flowerror {alcorn::recheck::plan {{{pass fail}} {{pass maybe}}}}
} -result {constraint check: 'maybe' is not a trial outcome}

set points {{0.1 0.2} {0.3 0.4} {0.5 0.6} {0.7 0.8} {0.9 1.0} {1.1 1.2} {1.3 1.4} {1.5 1.6} {1.7 1.8}}

test row-many {the row lists the misses not bisected with their outcomes, and gives the largest error in both orders} -body {
    set plan [alcorn::recheck::plan $manymisses]
    set a {{0.1 0.2} 1.5 0.1015 0.1}
    set b {{0.3 0.4} -12.5 0.0875 0.1}
    list [alcorn::recheck::row hold_rise $plan $points [list $a $b]] [alcorn::recheck::row hold_rise $plan $points [list $b $a]]
} -result [lrepeat 2 {| hold_rise | 9 | 3 | 0.9, 1.0 ns: fail, fail; 1.1, 1.2 ns: pass, pass; 1.3, 1.4 ns: fail, pass; 1.7, 1.8 ns: pass, pass | 0.3, 0.4 ns | 0.0875 | 0.1000 | -, - | -12.5 ps | FAIL |}]

test row-pass {a table within at every point passes, with nothing listed} -body {
    set plan [alcorn::recheck::plan {{{pass fail}} {{pass fail}}}]
    alcorn::recheck::row "setup_rise_SCE_D0 and setup_rise_SCE_D1" $plan {{0.1 0.2} {0.3 0.4}} {{{0.1 0.2} 2.4 0.1024 0.1}}
} -result {| setup_rise_SCE_D0 and setup_rise_SCE_D1 | 2 | 2 | none | 0.1, 0.2 ns | 0.1024 | 0.1000 | -, - | +2.4 ps | pass |}

test row-histories {the boundary of each history stands beside the larger one} -body {
    set plan [alcorn::recheck::plan {{{pass fail} {pass fail}}}]
    alcorn::recheck::row hold_rise $plan {{0.1 0.2}} {{{0.1 0.2} -1.5 0.1 0.1015 {clocked 0.0932 rest 0.1015}}}
} -result {| hold_rise | 1 | 1 | none | 0.1, 0.2 ns | 0.1000 | 0.1015 | 0.0932, 0.1015 | -1.5 ps | pass |}

test row-asserted {a table checked in three histories gives each boundary, the asserted one last} -body {
    set plan [alcorn::recheck::plan {{{pass fail} {pass pass} {pass pass}}}]
    alcorn::recheck::row removal_rise $plan {{0.1 0.2}} {{{0.1 0.2} -0.5 -0.04 -0.0395 {asserted -0.0395 clocked -0.0425 rest -0.041}}}
} -result {| removal_rise | 1 | 1 | none | 0.1, 0.2 ns | -0.0400 | -0.0395 | -0.0425, -0.0410, -0.0395 | -0.5 ps | pass |}

# Three views of one point: the passing trial must pass in all three and
# the failing one fail in any, so an asserted boundary 8 ps later than
# the other two is a miss on the passing side, in either order.
test plan-asserted {an asserted history 8 ps late misses on the passing side whichever view it is} -body {
    set decide [list apply {{boundary model} {
        lmap offset [list [expr {$model + 5}] [expr {$model - 5}]] {expr {$offset >= $boundary ? "pass" : "fail"}}
    }}]
    lmap boundaries {{99 98 108} {108 99 98} {99 108 98}} {
        set plan [alcorn::recheck::plan [list [lmap boundary $boundaries {{*}$decide $boundary 100}]]]
        list [dict get $plan verdicts] [dict get $plan sides]
    }
} -result {{miss passing} {miss passing} {miss passing}}

test row-release {a failed row still gives the release its table names, error and verdict} -body {
    set row [alcorn::recheck::row "min_pulse_width RESET_B_low" [alcorn::recheck::plan {{{pass pass}}}] {{0.7}} {{{0.7} 6.2 0.35 0.3438}}]
    set cells [lmap cell [split [string trim $row |] |] {string trim $cell}]
    list [lindex $cells 0] [lindex $cells end-1] [lindex $cells end] [alcorn::release::largest [list $row] {[-+][0-9.]+ ps}]
} -result {{min_pulse_width RESET_B_low} {+6.2 ps} FAIL {+6.2 ps}}

# PULSE WIDTHS THAT OPENSTA READS
# pulses.out is OpenSTA's log of pulsescript on the CI sample library at
# two slews. By hand from its pulse_4_0 tables (index 0.0186 and
# 0.51636 ns), a quarter of the way at 0.14304 ns: CLK high 0.087001 +
# 0.25 * 0.126927, CLK low 0.123715 + 0.25 * 0.085673, RESET_B low
# 0.0915273 + 0.25 * 0.2136557.
set pulsetables {
    CLK_high {pin CLK level high sides {{}}}
    CLK_low {pin CLK level low sides {{}}}
    RESET_B_low {pin RESET_B level low sides {{CLK 0 D 0} {CLK 0 D 1} {CLK 1 D 0} {CLK 1 D 1}}}
}
set pulselog [alcorn::readfile [file join $cases pulses.out]]

test pulses-script {every pulsed pin gets a clock of its own} -body {
    set script [alcorn::recheck::pulsescript lib.lib $pulsetables {CLK_high 0.1 CLK_low 0.1 RESET_B_low 0.1}]
    regexp -all -inline -line {^create_clock.*$} $script
} -result {{create_clock -name CLK -period 20 [get_ports CLK]} {create_clock -name RESET_B -period 20 [get_ports RESET_B]}}

test pulses-hand {the recorded log against a hand calculation} -body {
    set values [alcorn::recheck::parsepulses $pulselog pulses.out $pulsetables]
    dict map {name list} $values {dict get $list 0.14304}
} -result {CLK_high 0.118733 CLK_low 0.145133 RESET_B_low 0.144941}

test pulses-garbled {a garbled width names the log and line} -body {
    set number [expr {[lsearch -regexp [split $pulselog \n] {required pulse width}] + 1}]
    set lines [split $pulselog \n]
    lset lines $number-1 [regsub {\d\.\d+} [lindex $lines $number-1] 0.1x9]
    flowerror {alcorn::recheck::parsepulses [join $lines \n] pulses.out $pulsetables}
} -match glob -result {pulses.out:*: '0.1x9' is not a number}

test pulses-warning {an OpenSTA warning names the log and line} -body {
    flowerror {alcorn::recheck::parsepulses "$pulselog\nWarning: one.v line 3, module nokit not found" pulses.out $pulsetables}
} -match glob -result {pulses.out:*: OpenSTA: Warning: one.v line 3, module nokit not found}

test pulses-orphan {a width before its pin names the log and line} -body {
    flowerror {alcorn::recheck::parsepulses "@@pulse CLK_high 0.1\n   0.2   required pulse width (high)" pulses.out $pulsetables}
} -result {pulses.out:2: a pulse width before its pin}

test pulses-missing {a library without the RESET_B widths fails for want of a value} -body {
    set text [alcorn::readfile [alcorn::path liberty sample sg13g2_alcorn_typ_1p50V_25C.lib]]
    set start [string first "pin (RESET_B)" $text]
    set at [string first "timing_type : min_pulse_width;" $text $start]
    set cut [string last "      timing () " $text $at]
    set end [string first "\n      \}\n" $text $at]
    set library [file join $scratch nopulse.lib]
    alcorn::writefile $library "[string range $text 0 $cut-1][string range $text $end+9 end]"
    flowerror {alcorn::recheck::modelpulses $library [alcorn::cell::load sg13g2_dfrbp_1] [dict remove $pulsetables CLK_low] \
        {CLK_high 0.14304 RESET_B_low 0.14304} [file join $scratch nopulse]}
} -match glob -result {*pulses.log: OpenSTA gave no pulse width of RESET_B_low at 0.14304}

test results-missing {a decision without its outcomes names the file} -body {
    alcorn::writefile [file join $scratch noresult result.tcl] "value 1e-12"
    list [flowerror {alcorn::verify::checkresult [file join $scratch noresult] outcomes}] \
        [flowerror {alcorn::verify::checkresult [file join $scratch nofolder] outcomes}]
} -result "{[file join $scratch noresult result.tcl]: no outcomes} {[file join $scratch nofolder result.tcl]: cannot be read}"

test pulses-only {a pulse-width table is named as PIN_LEVEL, and an unknown one fails before any run} -body {
    flowerror {alcorn::verify::constraints sg13g2_dfrbp_1 typ_1p50V_25C nokit.lib 1 0 0 {CLK_high D_high}}
} -result {constraint check: sg13g2_dfrbp_1 has no table D_high}

# PULSE WIDTHS READ BY HAND
# OpenSTA times no pulse width on a clock gate's CLK, so the check reads
# the table itself. Slews 0.01, 0.1 and 1 ns; high widths 0.2, 0.3 and
# 0.7 ns, low 0.25, 0.31 and 0.5 ns. By hand, 0.55 ns lies half way
# along the last interval (0.5 ns high), 0.055 ns half way along the
# first (0.28 ns low).
set gatelib {library (tinygate) {
  lu_table_template (pulse_3_0) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1, 1");
  }
  cell (sg13g2_lgcp_1) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3_0) {
          values ("0.2, 0.3, 0.7");
        }
        fall_constraint (pulse_3_0) {
          values ("0.25, 0.31, 0.5");
        }
      }
    }
  }
}
}
set gatetables {CLK_high {pin CLK level high} CLK_low {pin CLK level low}}

proc gatelib {name text} {
    set path [file join $::scratch $name.lib]
    alcorn::writefile $path $text
    return $path
}

test ownpulses-1 {the library's widths off the grid, in the first and the last interval, against a hand calculation} -body {
    set values [alcorn::recheck::ownpulses [gatelib gate $gatelib] sg13g2_lgcp_1 $gatetables {CLK_high {0.55 0.01} CLK_low {0.055 1}}]
    dict map {name list} $values {lmap {slew value} $list {format %.4f $value}}
} -result {CLK_high {0.5000 0.2000} CLK_low {0.2800 0.5000}}

test ownpulses-2 {a missing table, slew list, template or cell, a garbled value and a slew off the table fail} -body {
    list [flowerror {alcorn::recheck::ownpulses [gatelib nofall [regsub {fall_constraint} $gatelib other_constraint]] sg13g2_lgcp_1 $gatetables {CLK_high {0.1} CLK_low {0.1}}}] \
        [flowerror {alcorn::recheck::ownpulses [gatelib gate $gatelib] sg13g2_lgcp_1 $gatetables {CLK_high {0.1}}}] \
        [flowerror {alcorn::recheck::ownpulses [gatelib notemplate [regsub {lu_table_template \(pulse_3_0\)} $gatelib {lu_table_template (other)}]] sg13g2_lgcp_1 $gatetables {CLK_high {0.1}}}] \
        [flowerror {alcorn::recheck::ownpulses [gatelib nocell $gatelib] sg13g2_dlhq_1 $gatetables {CLK_high {0.1}}}] \
        [flowerror {alcorn::recheck::ownpulses [gatelib garbled [regsub {0.3, 0.7} $gatelib {0.3, x}]] sg13g2_lgcp_1 $gatetables {CLK_high {0.1}}}] \
        [flowerror {alcorn::recheck::ownpulses [gatelib gate $gatelib] sg13g2_lgcp_1 $gatetables {CLK_high {1.5}}}]
} -match glob -result {{*nofall.lib: no fall_constraint of the min_pulse_width of sg13g2_lgcp_1 CLK} {*gate.lib: no slews to read the CLK_low table at} {*notemplate.lib: no index_1 of template pulse_3_0} {*nocell.lib: no cell sg13g2_dlhq_1} {*garbled.lib: 'x' in the rise_constraint of sg13g2_lgcp_1 CLK is not a number} {*gate.lib: slew 1.5 lies outside the CLK_high table}}

# CLEANUP
foreach name {ramps clockquiet survey asserted written shortdeck replay recorded replayed toyjob holdjob gatelib} {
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
