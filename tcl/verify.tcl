namespace eval alcorn::verify {
    variable seed 20261219
    variable count 12          ;# off-grid points per table, at least
    variable relative 0.05     ;# allowed error of a model value
    variable absolute 0.002    ;# ns, where this is more than the relative share
}

# UNSEEN POINTS
# Off-grid points that cover every interval of both axes, the last ones
# included: point k lies in interval k mod (n1-1) of the first axis and
# in a shuffled interval of the second, at a seeded random place inside.
proc alcorn::verify::points {index1 index2 {count 0}} {
    variable seed
    if {$count <= 0} {
        set count $alcorn::verify::count
    }
    set intervals1 [expr {[llength $index1] - 1}]
    set intervals2 [expr {[llength $index2] - 1}]
    if {$intervals1 < 1 || $intervals2 < 1} {
        alcorn::fail "unseen points need two entries on each axis"
    }
    set count [expr {max($count, $intervals1, $intervals2)}]
    expr {srand($seed)}
    set order {}
    while {[llength $order] < $count} {
        set round {}
        for {set j 0} {$j < $intervals2} {incr j} {
            lappend round [list [expr {rand()}] $j]
        }
        foreach pair [lsort -real -index 0 $round] {
            lappend order [lindex $pair 1]
        }
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set i [expr {$k % $intervals1}]
        set j [lindex $order $k]
        set x [inside [lindex $index1 $i] [lindex $index1 $i+1]]
        set y [inside [lindex $index2 $j] [lindex $index2 $j+1]]
        lappend result [list $x $y]
    }
    return $result
}

# A place strictly inside an interval, away from its ends by a tenth
proc alcorn::verify::inside {low high} {
    return [format %.6g [expr {$low + (0.1 + 0.8 * rand()) * ($high - $low)}]]
}

# The worst of a list of {label model direct} by the error against the
# bound, in ns
proc alcorn::verify::worst {entries} {
    variable relative
    variable absolute
    if {[llength $entries] == 0} {
        alcorn::fail "unseen points: no entries to judge"
    }
    set result {}
    set highest -1.0
    foreach entry $entries {
        lassign $entry label model direct
        foreach value [list $model $direct] {
            if {![string is double -strict $value]} {
                alcorn::fail "unseen point $label: '$value' is not a number"
            }
        }
        set allowed [expr {max($relative * abs($direct), $absolute)}]
        set ratio [expr {abs($model - $direct) / $allowed}]
        if {$ratio > $highest} {
            set highest $ratio
            set result [list $label $model $direct $ratio]
        }
    }
    return $result
}

# OPENSTA
# report_dcalc on a one-cell netlist gives the model value that users see.
proc alcorn::verify::stascript {library cell points arcs} {
    set lines [list "read_liberty $library" "read_verilog one.v" "link_design one"]
    foreach point $points {
        lassign $point slew load
        lappend lines "puts \"@@point $slew $load\""
        foreach pin [dict get $cell outputs] {
            lappend lines "set_load $load \[get_ports $pin\]"
        }
        foreach related [lsort -unique [lmap arc $arcs {dict get $arc related}]] {
            lappend lines "set_input_transition $slew \[get_ports $related\]"
        }
        foreach arc $arcs {
            lappend lines "report_dcalc -from dut/[dict get $arc related] -to dut/[dict get $arc pin] -digits 6"
        }
    }
    lappend lines exit
    return [join $lines \n]
}

proc alcorn::verify::verilog {cell} {
    set ports [lmap pin [dict keys [dict get $cell pins]] {set pin}]
    set inputs [lmap pin $ports {expr {[dict get $cell pins $pin direction] eq "input" ? $pin : [continue]}}]
    set outputs [lmap pin $ports {expr {[dict get $cell pins $pin direction] eq "output" ? $pin : [continue]}}]
    set connections [join [lmap pin $ports {string cat . $pin ( $pin )}] ", "]
    return "module one ([join $ports {, }]);\n  input [join $inputs {, }];\n  output [join $outputs {, }];\n  [dict get $cell name] dut ($connections);\nendmodule\n"
}

# Model values per point: dict point -> "RELATED-PIN-EDGE" -> {delay slew}
proc alcorn::verify::parsedcalc {text source} {
    set result {}
    set point {}
    set arc {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^@@point (\S+) (\S+)$} $line -> slew load]} {
            set point [list $slew $load]
            set arc {}
        } elseif {[regexp {^(\S+) ([v^]) -> (\S+) ([v^])$} $line -> from fromedge to toedge]} {
            set arc $from-$to-[expr {$toedge eq "^" ? "rise" : "fall"}]
        } elseif {[regexp {^(Delay|Slew)\M(.*)$} $line -> kind rest]} {
            if {$point eq {} || $arc eq {}} {
                alcorn::fail "$source:$number: a value before its point or arc"
            }
            if {![regexp {^ = (\S+)$} $rest -> value]} {
                alcorn::fail "$source:$number: '[string trim $line]' holds no number"
            }
            if {![string is double -strict $value]} {
                alcorn::fail "$source:$number: '$value' is not a number"
            }
            set kind [string tolower $kind]
            if {[dict exists $result $point $arc $kind]} {
                alcorn::fail "$source:$number: a second $kind of $arc at $point"
            }
            dict set result $point $arc $kind $value
        } elseif {[regexp {^(Error|Warning)} $line]} {
            alcorn::fail "$source:$number: OpenSTA: $line"
        }
    }
    return $result
}

proc alcorn::verify::modelvalues {library cell points arcs dir} {
    set library [file normalize $library]
    file mkdir $dir
    alcorn::writefile [file join $dir one.v] [verilog $cell]
    alcorn::writefile [file join $dir dcalc.tcl] [stascript $library $cell $points $arcs]
    set log [file join $dir dcalc.log]
    if {[catch {exec sh -c "cd '$dir' && sta -no_splash -exit dcalc.tcl > dcalc.log 2>&1"} message]} {
        alcorn::fail "$log: OpenSTA failed: $message"
    }
    return [parsedcalc [alcorn::readfile $log] $log]
}

# Direct values at the points, from the same decks as the tables
proc alcorn::verify::direct {ctx points chosen dir} {
    set cell [dict get $ctx cell]
    lassign [dict get $cell outputs] q qn
    set states [lsort -unique [concat {*}[dict values $chosen]]]
    set dirs {}
    set k 0
    foreach point $points {
        lassign $point slew load
        lassign [alcorn::char::clockdeck $ctx [expr {$slew * 1e-9}] [list [expr {$load * 1e-12}]]] text
        lappend dirs [alcorn::char::batch [file join $dir p$k clock] $text]
        foreach side $states {
            lassign [alcorn::char::cleardeck $ctx $side [expr {$slew * 1e-9}] [list [expr {$load * 1e-12}]]] text
            lappend dirs [alcorn::char::batch [file join $dir p$k [alcorn::char::sidename $side]] $text]
        }
        incr k
    }
    alcorn::jobs::run $dirs
    set result {}
    set k 0
    foreach point $points {
        set run [file join $dir p$k clock]
        set figures [alcorn::char::figures $run]
        foreach pin [list $q $qn] {
            foreach edge {rise fall} {
                dict set result $point [dict get $cell clock]-$pin-$edge delay [expr {1e9 * [alcorn::char::figure $figures d_${pin}_${edge}_0 $run]}]
                dict set result $point [dict get $cell clock]-$pin-$edge slew [expr {1e9 * [alcorn::char::figure $figures t_${pin}_${edge}_0 $run]}]
            }
        }
        foreach {pin edge} [list $q fall $qn rise] {
            foreach {kind name} {d delay t slew} {
                set worst {}
                foreach side [dict get $chosen $pin] {
                    set run [file join $dir p$k [alcorn::char::sidename $side]]
                    set value [expr {1e9 * [alcorn::char::figure [alcorn::char::figures $run] ${kind}_${pin}_${edge}_0 $run]}]
                    if {$worst eq {} || $value > $worst} {
                        set worst $value
                    }
                }
                dict set result $point [dict get $cell clear]-$pin-$edge $name $worst
            }
        }
        incr k
    }
    return $result
}

proc alcorn::verify::unseen {cellname corner library} {
    set ctx [alcorn::char::context $cellname $corner]
    set cell [dict get $ctx cell]
    set dir [alcorn::path build verify $corner $cellname unseen]
    lassign [dict get $ctx grids delay] index1 index2
    set points [points $index1 $index2]
    set chosen [alcorn::char::slowest $ctx]
    set arcs [lmap arc [dict get $cell arcs] {
        expr {[dict get $arc type] in {rising_edge clear preset} ? $arc : [continue]}
    }]
    set model [modelvalues $library $cell $points $arcs $dir]
    set direct [direct $ctx $points $chosen $dir]

    # one row per table: every point's model against its direct value
    set rows {}
    set failed 0
    foreach table [lsort [dict keys [dict get $direct [lindex $points 0]]]] {
        foreach kind {delay slew} {
            set entries {}
            foreach point $points {
                if {![dict exists $model $point $table $kind]} {
                    alcorn::fail "[file join $dir dcalc.log]: no $kind of $table at $point"
                }
                lappend entries [list $point [dict get $model $point $table $kind] [dict get $direct $point $table $kind]]
            }
            lassign [worst $entries] label value reference ratio
            if {$reference == 0} {
                alcorn::fail "$table $kind at $label: the direct value is zero"
            }
            set error [expr {100.0 * ($value - $reference) / $reference}]
            set verdict [expr {$ratio <= 1 ? "pass" : "FAIL"}]
            if {$ratio > 1} {
                incr failed
            }
            lappend rows [format "| %s %s | %d | %s ns, %s pF | %.4f | %.4f | %+.2f %% | %s |" \
                $table $kind [llength $entries] {*}$label $value $reference $error $verdict]
        }
    }
    return [list $failed $rows [llength $points]]
}

proc alcorn::cmd::verify {cellname corner args} {
    set options [alcorn::options $args [list library [alcorn::path build liberty sample sg13g2_alcorn_$corner.lib] report {}]]
    set library [file normalize [dict get $options library]]
    set report [dict get $options report]
    if {![file exists $library]} {
        alcorn::fail "$library: no library to verify"
    }
    lassign [alcorn::verify::unseen $cellname $corner $library] failed rows count
    set lines [list "# Unseen points of $cellname at $corner" "" \
        "Written by 'bin/alcorn verify $cellname $corner' from $count seeded off-grid points per table, each simulated directly in ngspice and read from [file tail $library] by OpenSTA's report_dcalc. A table passes when its worst point is within 5 % or 2 ps." "" \
        "| table | points | worst point | model (ns) | ngspice (ns) | error | verdict |" \
        "|---|---|---|---|---|---|---|" {*}$rows]
    alcorn::report [alcorn::path build verify $corner $cellname unseen.md] $report "[join $lines \n]\n"
    if {$failed > 0} {
        alcorn::fail "$cellname $corner: $failed tables miss at unseen points"
    }
}
