source [file join [file dirname [info script]] helpers.tcl]
source [file join $casedir char support.tcl]
set globals [info globals]

set cases [file join $casedir verify]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-verify-[pid]]
file delete -force $scratch
file mkdir $scratch
set recorded [alcorn::readfile [file join $cases dcalc.out]]

# Index of the interval holding value strictly inside, or 'edge' or 'outside'
proc interval {index value} {
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        set low [lindex $index $i]
        set high [lindex $index $i+1]
        if {$value == $low || $value == $high} {
            return edge
        }
        if {$value > $low && $value < $high} {
            return $i
        }
    }
    return outside
}

proc intervals {index1 index2 points} {
    set first {}
    set second {}
    foreach point $points {
        lassign $point x y
        lappend first [interval $index1 $x]
        lappend second [interval $index2 $y]
    }
    return [list [lsort -dictionary -unique $first] [lsort -dictionary -unique $second]]
}

# The recorded log with one line replaced, or dropped for no replacement
proc edited {number replacement} {
    set lines [split $::recorded \n]
    return [join [lreplace $lines $number-1 $number-1 {*}$replacement] \n]
}

# UNSEEN POINTS
test unseen-1 {points lie strictly inside and cover every interval of both axes, the last ones included} -body {
    set points [alcorn::verify::points {1 2 4} {10 20 50 100}]
    list [llength $points] {*}[intervals {1 2 4} {10 20 50 100} $points]
} -result {12 {0 1} {0 1 2}}

test unseen-2 {more intervals than twelve raise the count} -body {
    set index1 {}
    set index2 {}
    for {set i 0} {$i <= 15} {incr i} {
        lappend index1 [expr {0.01 * $i * $i + 0.01}]
    }
    for {set i 0} {$i <= 14} {incr i} {
        lappend index2 [expr {0.002 * $i + 0.001}]
    }
    set points [alcorn::verify::points $index1 $index2]
    lassign [intervals $index1 $index2 $points] first second
    list [llength $points] [llength $first] [lindex $first end] [llength $second] [lindex $second end]
} -result {15 15 14 14 13}

test unseen-3 {a larger count is honoured} -body {
    llength [alcorn::verify::points {1 2 4} {10 20 50} 20]
} -result 20

test unseen-4 {the seed makes the points repeatable} -body {
    set first [alcorn::verify::points {0.0186 0.0966 0.2526} {0.001 0.0234 0.108}]
    expr {rand()}
    set second [alcorn::verify::points {0.0186 0.0966 0.2526} {0.001 0.0234 0.108}]
    expr {$first eq $second}
} -result 1

test unseen-5 {another seed gives other points} -setup {
    set seed $alcorn::verify::seed
} -body {
    set first [alcorn::verify::points {0.0186 0.0966 0.2526} {0.001 0.0234 0.108}]
    set alcorn::verify::seed [expr {$seed + 1}]
    set second [alcorn::verify::points {0.0186 0.0966 0.2526} {0.001 0.0234 0.108}]
    expr {$first ne $second}
} -cleanup {
    set alcorn::verify::seed $seed
} -result 1

test unseen-6 {a single entry on axis 1 fails} -body {
    flowerror {alcorn::verify::points {0.0186} {0.001 0.0234}}
} -result {unseen points need two entries on each axis}

test unseen-7 {a single entry on axis 2 fails} -body {
    flowerror {alcorn::verify::points {0.0186 0.0966} {0.001}}
} -result {unseen points need two entries on each axis}

# WORST POINT
# The bound is max(5 % of the direct value, 2 ps). The ratio is the error
# over the bound, and a ratio above 1 is a miss.
test worst-1 {worked by hand} -body {
    # a: 0.010 / 0.0155 = 0.645, b: 0.001 / 0.0025 = 0.4,
    # c: 0.0025 / 0.002 = 1.25 (2 ps, because 5 % is only 0.5 ps)
    lassign [alcorn::verify::worst {{a 0.30 0.31} {b 0.051 0.05} {c 0.0125 0.010}}] label model direct ratio
    list $label $model $direct [format %.4f $ratio]
} -result {c 0.0125 0.010 1.2500}

test worst-2 {just inside and just past 5 %, above and below} -body {
    # 5 % of 0.2 ns is 10 ps, more than 2 ps
    lmap model {0.2099 0.2101 0.1901 0.1899} {
        format %.2f [lindex [alcorn::verify::worst [list [list p $model 0.2]]] 3]
    }
} -result {0.99 1.01 0.99 1.01}

test worst-3 {just inside and just past 2 ps where 5 % is less} -body {
    # 5 % of 0.02 ns is 1 ps, so 1.9 ps passes on the absolute bound
    lmap model {0.0219 0.0221 0.0181 0.0179} {
        format %.2f [lindex [alcorn::verify::worst [list [list p $model 0.02]]] 3]
    }
} -result {0.95 1.05 0.95 1.05}

# Ratios 1.2, 0.39 and 0.77
test worst-4 {the largest first} -body {
    lrange [alcorn::verify::worst {{a 0.106 0.1} {b 0.1 0.102} {c 0.1 0.104}}] 0 2
} -result {a 0.106 0.1}

test worst-5 {the largest last} -body {
    lrange [alcorn::verify::worst {{a 0.1 0.102} {b 0.1 0.104} {c 0.106 0.1}}] 0 2
} -result {c 0.106 0.1}

test worst-6 {a value that is not a number names its point} -body {
    flowerror {alcorn::verify::worst {{{0.1 0.01} 0.2 0.21} {{0.3 0.02} 0.2 n/a}}}
} -result {unseen point 0.3 0.02: 'n/a' is not a number}

# DCALC LOG
test dcalc-1 {the recorded log, two points} -body {
    set model [alcorn::verify::parsedcalc $recorded dcalc.log]
    list [dict keys $model] [dict keys [dict get $model {0.0328078 0.166794}]] \
        [dict get $model {0.0328078 0.166794} CLK-Q_N-fall] \
        [dict get $model {0.0328078 0.166794} RESET_B-Q-fall] \
        [dict get $model {0.142824 0.25464}]
} -result {{{0.0328078 0.166794} {0.142824 0.25464}} {CLK-Q-rise CLK-Q-fall CLK-Q_N-rise CLK-Q_N-fall RESET_B-Q-fall RESET_B-Q_N-rise} {delay 0.463596 slew 0.433195} {delay 0.522748 slew 0.425962} {CLK-Q-rise {delay 0.718525 slew 0.823543}}}

test dcalc-2 {an OpenSTA warning names the log and line} -body {
    flowerror {alcorn::verify::parsedcalc [edited 2 {{Warning 366: dcalc.tcl line 5, port 'Q' not found.}}] dcalc.log}
} -result {dcalc.log:2: OpenSTA: Warning 366: dcalc.tcl line 5, port 'Q' not found.}

test dcalc-3 {an OpenSTA error names the log and line} -body {
    flowerror {alcorn::verify::parsedcalc [edited 169 {{Error: 1570 No network has been linked.}}] dcalc.log}
} -result {dcalc.log:169: OpenSTA: Error: 1570 No network has been linked.}

test dcalc-4 {a garbled delay names the log and line} -body {
    flowerror {alcorn::verify::parsedcalc [edited 95 {{Delay = 0.4635.96}}] dcalc.log}
} -result {dcalc.log:95: '0.4635.96' is not a number}

test dcalc-5 {a delay without its number names the log and line} -body {
    flowerror {alcorn::verify::parsedcalc [edited 95 {{Delay = }}] dcalc.log}
} -match glob -result {dcalc.log:95: *}

test dcalc-6 {a value before the first point} -body {
    flowerror {alcorn::verify::parsedcalc [edited 1 {}] dcalc.log}
} -result {dcalc.log:15: a value before its point or arc}

test dcalc-7 {a value of a new point before its arc line} -body {
    # line 173 'CLK ^ -> Q ^' lost: the delay of the second point must not
    # go to the last arc of the first
    flowerror {alcorn::verify::parsedcalc [edited 173 {}] dcalc.log}
} -match glob -result {dcalc.log:182: *}

# SCRIPT AND NETLIST
test onecell-1 {the one-cell netlist of sg13g2_dfrbp_1} -body {
    alcorn::verify::verilog [alcorn::cell::load sg13g2_dfrbp_1]
} -result "module one (CLK, D, RESET_B, Q, Q_N);\n  input CLK, D, RESET_B;\n  output Q, Q_N;\n  sg13g2_dfrbp_1 dut (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));\nendmodule\n"

# OPENSTA ON A TINY LIBRARY
# One inverter with 3 by 3 tables whose entries all differ. The first point
# lies in the last interval of both axes at fractions 1/4, the second in
# the first intervals at 1/4 and 4/9.
set tinycell {name tiny outputs Y pins {A {direction input} Y {direction output}}}

test onecell-2 {report_dcalc values against bilinear interpolation by hand} -body {
    set model [alcorn::verify::modelvalues [file join $cases tiny.lib] $tinycell {{0.1 0.02} {0.02 0.005}} {{related A pin Y}} [file join $scratch tiny]]
    # first point, fall: 0.75 * 0.75 * 0.07 + 0.25 * 0.75 * 0.11 + 0.75 * 0.25 * 0.2 + 0.25 * 0.25 * 0.26
    # first point, rise: 0.75 * 0.75 * 0.08 + 0.25 * 0.75 * 0.12 + 0.75 * 0.25 * 0.22 + 0.25 * 0.25 * 0.29
    # second point, fall: 0.75 * 5/9 * 0.02 + 0.25 * 5/9 * 0.03 + 0.75 * 4/9 * 0.05 + 0.25 * 4/9 * 0.07
    list [dict get $model {0.1 0.02} A-Y-fall delay] [dict get $model {0.1 0.02} A-Y-rise delay] \
        [dict get $model {0.02 0.005} A-Y-fall delay] [lsort [dict keys [dict get $model {0.1 0.02}]]]
} -result {0.113750 0.126875 0.036944 {A-Y-fall A-Y-rise}}

test onecell-3 {a missing library fails and names the log} -body {
    flowerror {
        alcorn::verify::modelvalues [file join $scratch nokit.lib] $tinycell {{0.1 0.02}} {{related A pin Y}} [file join $scratch nolibrary]
    }
} -match glob -result "[file join $scratch nolibrary dcalc.log]: OpenSTA failed: *"

test onecell-4 {a library named relative to the working folder is found} -setup {
    set workfolder [pwd]
    cd $cases
} -body {
    set model [alcorn::verify::modelvalues tiny.lib $tinycell {{0.1 0.02}} {{related A pin Y}} [file join $scratch relative]]
    dict get $model {0.1 0.02} A-Y-fall delay
} -cleanup {
    cd $workfolder
} -result 0.113750

test onecell-5 {the verify step refuses a missing library} -body {
    flowerror {alcorn::cmd::verify sg13g2_dfrbp_1 typ_1p50V_125C --library [file join $scratch nokit.lib]}
} -result "[file join $scratch nokit.lib]: no library to verify"

test stascript-1 {a clear and a preset arc between the same pins share one report} -body {
    set cell [alcorn::cell::load sg13g2_dllrq_1]
    set arcs [lmap arc [dict get $cell arcs] {
        expr {[dict get $arc type] in {falling_edge clear preset combinational} ? $arc : [continue]}
    }]
    regexp -all -inline -line {^report_dcalc .*$} [alcorn::verify::stascript dllrq.lib $cell {{0.1 0.01}} $arcs]
} -result {{report_dcalc -from dut/D -to dut/Q -digits 6} {report_dcalc -from dut/GATE_N -to dut/Q -digits 6} {report_dcalc -from dut/RESET_B -to dut/Q -digits 6}}

# CONSTRAINT CHECK
# OpenSTA's reading of the hand-made library tinyff.lib at a pair in the
# last interval of both axes, a quarter into the constrained slews (0.1 to
# 1 ns) and three quarters into the clock slews (0.2 to 2 ns), and at a
# pair a quarter into the first interval of each. By hand, the four
# corner values weighted 3/16, 1/16, 9/16 and 3/16 (first pair) and 9/16,
# 3/16, 3/16 and 1/16 (second pair).
test checks-hand {the model values that OpenSTA reads, against a hand calculation} -body {
    set cell [alcorn::cell::load sg13g2_dfrbp_1]
    set tables [alcorn::constraint::tables $cell]
    set pairs [dict map {name table} $tables {list {0.325 1.55} {0.0325 0.065}}]
    set values [alcorn::verify::modelchecks [file join $cases tinyff.lib] $cell $tables $pairs [file join $scratch checks]]
    dict map {name list} $values {
        lmap pair [dict keys $list] {format %.6f [dict get $list $pair]}
    }
} -result {setup_rise {0.081250 0.099375} setup_fall {0.091250 0.105625} hold_rise {-0.051875 -0.018125} hold_fall {-0.061875 -0.028125} recovery_rise {0.165000 0.205625} removal_rise {0.007500 -0.050625}}

# The same for the non-sequential checks of SET_B against RESET_B, which
# OpenSTA times with a clock on RESET_B, on tinyscan.lib. By hand, at the
# first pair 3/16 of 0.095, 9/16 of 0.07, 1/16 of 0.2 and 3/16 of 0.14,
# and at the second 9/16 of 0.09, 3/16 of 0.085, 3/16 of 0.11 and 1/16 of
# 0.095; the hold likewise.
test checks-hand-nonseq {the non-sequential values that OpenSTA reads, against a hand calculation} -body {
    set cell [alcorn::cell::load sg13g2_sdfbbp_1]
    set tables [dict filter [alcorn::constraint::tables $cell] key non_seq_*]
    set pairs [dict map {name table} $tables {list {0.325 1.55} {0.0325 0.065}}]
    set values [alcorn::verify::modelchecks [file join $cases tinyscan.lib] $cell $tables $pairs [file join $scratch nonseq]]
    list [dict map {name list} $values {
        lmap pair [dict keys $list] {format %.6f [dict get $list $pair]}
    }] [regexp -all -inline -line {^create_clock .*$} [alcorn::readfile [file join $scratch nonseq checks-non-seq.tcl]]]
} -result {{non_seq_setup_rise {0.095938 0.093125} non_seq_hold_rise {-0.082500 -0.048125}} {{create_clock -name clk -period 20 [get_ports RESET_B]}}}

set checklog [alcorn::readfile [file join $cases checks.out]]
set checktables [alcorn::constraint::tables [alcorn::cell::load sg13g2_dfrbp_1]]

proc checkedited {from to} {
    string map [list $from $to] $::checklog
}

test parsechecks-1 {the recorded log gives a signed value per table and pair} -body {
    set values [alcorn::verify::parsechecks $checklog checks.out $checktables]
    dict map {name list} $values {format %.6f [dict get $list {0.325 1.55}]}
} -result {setup_rise 0.081250 setup_fall 0.091250 hold_rise -0.051875 hold_fall -0.061875 recovery_rise 0.165000 removal_rise 0.007500}

test parsechecks-2 {a garbled number fails naming the line} -body {
    flowerror {alcorn::verify::parsechecks [checkedited "-0.081250   19.918751" "-0.0812x0   19.918751"] checks.out $checktables}
} -match glob -result {checks.out:*: '-0.0812x0' is not a number}

test parsechecks-3 {a check of the wrong kind fails} -body {
    flowerror {alcorn::verify::parsechecks [checkedited "library setup time" "library hold time"] checks.out $checktables}
} -match glob -result {checks.out:*: a hold time for setup_rise}

test parsechecks-4 {an OpenSTA warning fails} -body {
    flowerror {alcorn::verify::parsechecks "$checklog\nWarning: one.v line 3, module nokit not found" checks.out $checktables}
} -match glob -result {checks.out:*: OpenSTA: Warning: one.v line 3, module nokit not found}

test parsechecks-5 {a second value for one pair fails} -body {
    set line [lindex [regexp -inline -line {^.*library setup time$} $checklog] 0]
    flowerror {alcorn::verify::parsechecks [checkedited $line "$line\n$line"] checks.out $checktables}
} -match glob -result {checks.out:*: a second setup time of setup_rise at 0.325 1.55}

# A pair that OpenSTA left without a value, as with a table missing from
# the library, fails the check rather than passing it
test modelchecks-missing {a library without the hold tables fails for want of a value} -body {
    set cell [alcorn::cell::load sg13g2_dfrbp_1]
    set text [alcorn::readfile [file join $cases tinyff.lib]]
    set hold [string first "timing_type : hold_rising;" $text]
    set cut [string last "      timing () " $text $hold]
    set end [string first "    pin (RESET_B)" $text]
    set library [file join $scratch nohold.lib]
    alcorn::writefile $library "[string range $text 0 $cut-1]    \}\n[string range $text $end end]"
    flowerror {alcorn::verify::modelchecks $library $cell $checktables [dict map {name table} $checktables {list {0.325 1.55}}] [file join $scratch nohold]}
} -match glob -result {*checks.log: OpenSTA gave no value of hold_rise at 0.325 1.55}

test largest-1 {the largest error in size, in both orders, a negative one included} -body {
    set a {{0.1 0.2} 1.5 0.1015 0.1}
    set b {{0.3 0.4} -2.5 0.0975 0.1}
    list [lindex [alcorn::verify::largest [list $a $b]] 1] [lindex [alcorn::verify::largest [list $b $a]] 1]
} -result {-2.5 -2.5}

test largest-2 {no figure, or a garbled one, fails} -body {
    list [flowerror {alcorn::verify::largest {}}] [flowerror {alcorn::verify::largest {{{0.1 0.2} 1.5x 0 0}}}]
} -result {{constraint check: no bisected pair to report} {constraint check: error '1.5x' is not a number}}

test constraints-only {a table the cell does not have fails before any run} -body {
    flowerror {alcorn::verify::constraints sg13g2_dfrbp_1 typ_1p50V_25C nokit.lib 1 0 0 {setup_rise setup_sideways}}
} -result {constraint check: sg13g2_dfrbp_1 has no table setup_sideways}

test decide-1 {both orders of the two outcomes, and both alike} -body {
    list [alcorn::verify::decide pass fail] [alcorn::verify::decide fail pass] \
        [alcorn::verify::decide pass pass] [alcorn::verify::decide fail fail]
} -result {within miss miss miss}

test decide-2 {an outcome that is neither pass nor fail stops the check} -body {
    flowerror {alcorn::verify::decide pass {}}
} -result {constraint check: '' is not a trial outcome}

test carries-1 {a table is found on its own pin and edge, and a left-out edge is not} -body {
    set text [alcorn::readfile [file join $cases tinyff.lib]]
    set at [string first "rise_constraint" $text [string first "timing_type : recovery_rising;" $text]]
    set cut [string replace $text $at $at+3 fall]
    list [alcorn::verify::carries $text sg13g2_dfrbp_1 D setup_rising fall_constraint] \
        [alcorn::verify::carries $text sg13g2_dfrbp_1 RESET_B setup_rising rise_constraint] \
        [alcorn::verify::carries $text sg13g2_dfrbp_1 RESET_B recovery_rising rise_constraint] \
        [alcorn::verify::carries $cut sg13g2_dfrbp_1 RESET_B recovery_rising rise_constraint] \
        [alcorn::verify::carries $text nokit D setup_rising rise_constraint]
} -result {1 0 1 0 0}

# SIDE STATES
# sg13g2_dllrq_1 at typ_1p50V_25C in a scratch tree, whose build folder
# holds only the RC netlist and its check. The probe runs are stood in
# for by outputs written at once, with the Q fall delay (ps) of each side
# state from probedelays, so no ngspice runs.
set sidecell sg13g2_dllrq_1
set sidecorner typ_1p50V_25C

proc sidetree {name} {
    set ::savedroot $alcorn::root
    set alcorn::root [chartest::tree verify-$name]
    alcorn::writefile [alcorn::path build extract rc $::sidecell.spice] ""
    alcorn::writefile [alcorn::path build check $::sidecell.txt] "$::sidecell: pass\n"
    rename alcorn::jobs::run alcorn::jobs::realrun
    proc alcorn::jobs::run {dirs {workers 0}} {
        lappend ::ran {*}$dirs
        foreach dir $dirs {
            probeoutput $dir [dict get $::probedelays [file tail [file dirname $dir]]]
        }
    }
    set ::ran {}
    return [alcorn::char::context $::sidecell $::sidecorner]
}

proc sidesdone {} {
    rename alcorn::jobs::run {}
    rename alcorn::jobs::realrun alcorn::jobs::run
    set alcorn::root $::savedroot
}

# A finished probe with DELAY at both loads, or the given text as its output
proc probeoutput {dir delay {text {}}} {
    if {$text ne {}} {
        alcorn::writefile [file join $dir out.txt] $text
    } else {
        chartest::output $dir [dict create d_Q_fall_0 ${delay}e-12 d_Q_fall_1 ${delay}e-12]
    }
    alcorn::writefile [file join $dir done] ""
}

# The characterisation's own probes, as a finished char step leaves them
proc charprobes {ctx delays} {
    foreach side [alcorn::char::sides $ctx] {
        foreach end {0 1} {
            probeoutput [alcorn::char::probedir $ctx clear Q $side $end] [dict get $delays [alcorn::char::sidename $side]]
        }
    }
}

# Run folders below FOLDER, relative to it
proc under {folder dirs} {
    lmap dir $dirs {
        expr {[string first $folder/ $dir] == 0 ? [string range $dir [string length $folder]+1 end] : "outside: $dir"}
    }
}

test sides-own {on an empty build folder the probes run in verify's own folder} -setup {
    set ctx [sidetree own]
    set probedelays {GATE_N0_D1 120 GATE_N1_D0 150 GATE_N1_D1 130}
} -body {
    set chosen [alcorn::verify::slowest $ctx]
    list $chosen [under [alcorn::path build verify $sidecorner $sidecell] $ran] [file exists [alcorn::path build char]]
} -cleanup {
    sidesdone
} -result {{Q {{GATE_N 1 D 0}}} {probe/Q/GATE_N0_D1/s0 probe/Q/GATE_N0_D1/s1 probe/Q/GATE_N1_D0/s0 probe/Q/GATE_N1_D0/s1 probe/Q/GATE_N1_D1/s0 probe/Q/GATE_N1_D1/s1} 0}

test sides-decks {verify's probes run the characterisation's probe decks} -setup {
    set ctx [sidetree decks]
    set probedelays {GATE_N0_D1 120 GATE_N1_D0 150 GATE_N1_D1 130}
} -body {
    alcorn::verify::slowest $ctx
    set side {GATE_N 1 D 0}
    lassign [dict get $ctx grids delay] slews loads
    lassign [alcorn::char::cleardeck $ctx $side [expr {[lindex $slews end] * 1e-9}] \
        [list [expr {[lindex $loads 0] * 1e-12}] [expr {[lindex $loads end] * 1e-12}]] Q] deck
    expr {[alcorn::readfile [alcorn::path build verify $sidecorner $sidecell probe Q GATE_N1_D0 s1 deck.sp]] eq $deck}
} -cleanup {
    sidesdone
} -result 1

test sides-char {finished characterisation probes are read and nothing runs} -setup {
    set ctx [sidetree char]
    set probedelays {}
    charprobes $ctx {GATE_N0_D1 140 GATE_N1_D0 120 GATE_N1_D1 130}
} -body {
    list [alcorn::verify::slowest $ctx] $ran [file exists [alcorn::path build verify]]
} -cleanup {
    sidesdone
} -result {{Q {{GATE_N 0 D 1}}} {} 0}

test sides-unfinished {a characterisation probe without its done file is not read} -setup {
    set ctx [sidetree unfinished]
    set probedelays {GATE_N0_D1 120 GATE_N1_D0 150 GATE_N1_D1 130}
    charprobes $ctx {GATE_N0_D1 140 GATE_N1_D0 120 GATE_N1_D1 130}
    file delete [file join [alcorn::char::probedir $ctx clear Q {GATE_N 1 D 1} 1] done]
} -body {
    list [alcorn::verify::slowest $ctx] [llength $ran] [lsearch -all -inline [under [alcorn::path build verify] $ran] outside:*]
} -cleanup {
    sidesdone
} -result {{Q {{GATE_N 1 D 0}}} 6 {}}

test sides-garbled {a garbled probe output fails naming the file and line} -setup {
    set ctx [sidetree garbled]
    proc alcorn::jobs::run {dirs {workers 0}} {
        foreach dir $dirs {
            probeoutput $dir 100 [expr {[string match */GATE_N1_D1/s0 $dir] ?
                "d_q_fall_0          =  5.17.4530e-11 targ=  6.098245e-09 trig=  6.046500e-09\nsettled = 1\n" : {}}]
        }
    }
} -body {
    flowerror {alcorn::verify::slowest $ctx}
} -cleanup {
    sidesdone
} -match glob -result "*/build/verify/typ_1p50V_25C/sg13g2_dllrq_1/probe/Q/GATE_N1_D1/s0/out.txt line 1: cannot read figure d_q_fall_0: *"

# CLEANUP
foreach name {interval intervals edited sidetree sidesdone probeoutput charprobes under} {
    rename $name {}
}
file delete -force $scratch
chartest::cleanup
apply {{keep} {
    foreach name [info globals] {
        if {$name ni $keep} {
            unset ::$name
        }
    }
}} $globals
cleanupTests
