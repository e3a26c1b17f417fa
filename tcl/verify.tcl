namespace eval alcorn::verify {
    variable margin 5e-12      ;# s, constraint check either side of the model value
    variable seed 20261219
    variable count 12          ;# off-grid points per table, at least
    variable relative 0.05     ;# allowed error of a model value
    variable absolute 0.002    ;# ns, where this is more than the relative share
}

# UNSEEN POINTS
# Off-grid points that cover every interval of both axes, the last ones
# included: point k lies in interval k mod (n1-1) of the first axis and
# in a shuffled interval of the second, at a seeded random place inside.
proc alcorn::verify::points {index1 index2 {count 0} {offset 0}} {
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
    expr {srand($seed + $offset)}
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
# bound, in ns; the bound and the name in messages are the unseen
# points' unless given
proc alcorn::verify::worst {entries {relative {}} {absolute {}} {what "unseen point"}} {
    if {$relative eq {}} {
        set relative $alcorn::verify::relative
    }
    if {$absolute eq {}} {
        set absolute $alcorn::verify::absolute
    }
    if {[llength $entries] == 0} {
        alcorn::fail "${what}s: no entries to judge"
    }
    set result {}
    set highest -1.0
    foreach entry $entries {
        lassign $entry label model direct
        foreach value [list $model $direct] {
            if {![string is double -strict $value]} {
                alcorn::fail "$what $label: '$value' is not a number"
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
        # one report per pin pair gives both edges, so a clear and a
        # preset arc between the same pins share it
        foreach pair [lsort -unique [lmap arc $arcs {list [dict get $arc related] [dict get $arc pin]}]] {
            lassign $pair related pin
            lappend lines "report_dcalc -from dut/$related -to dut/$pin -digits 6"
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

# OpenSTA on a one-cell netlist with SCRIPT as NAME.tcl; returns its log
proc alcorn::verify::sta {cell dir name script} {
    file mkdir $dir
    alcorn::writefile [file join $dir one.v] [verilog $cell]
    alcorn::writefile [file join $dir $name.tcl] $script
    return [runsta $dir $name]
}

# OpenSTA on NAME.tcl in DIR, its log in NAME.log
proc alcorn::verify::runsta {dir name} {
    set log [file join $dir $name.log]
    if {[catch {exec sh -c "cd '$dir' && sta -no_splash -exit $name.tcl > $name.log 2>&1"} message]} {
        alcorn::fail "$log: OpenSTA failed: $message"
    }
    return $log
}

proc alcorn::verify::modelvalues {library cell points arcs dir} {
    set log [sta $cell $dir dcalc [stascript [file normalize $library] $cell $points $arcs]]
    return [parsedcalc [alcorn::readfile $log] $log]
}

# Direct values at the points, from the same decks as the tables
proc alcorn::verify::direct {ctx points chosen dir} {
    set cell [dict get $ctx cell]
    if {[dict get $cell group] ne "ff"} {
        return [latchdirect $ctx $points $chosen $dir]
    }
    set outputs [dict get $cell outputs]
    set dirs {}
    set k 0
    foreach point $points {
        lassign $point slew load
        foreach pin $outputs {
            lassign [alcorn::char::clockdeck $ctx [expr {$slew * 1e-9}] [list [expr {$load * 1e-12}]] $pin] text
            lappend dirs [alcorn::char::batch [file join $dir p$k clock $pin] $text]
        }
        incr k
    }
    set presets {}
    if {[dict get $cell preset] ne {}} {
        set presets [slowest $ctx preset]
        lappend dirs {*}[clearruns $ctx $points $presets $dir preset]
    }
    alcorn::jobs::run [concat $dirs [clearruns $ctx $points $chosen $dir]]
    set result {}
    set k 0
    foreach point $points {
        foreach pin $outputs {
            set run [file join $dir p$k clock $pin]
            set figures [alcorn::char::figures $run]
            foreach edge {rise fall} {
                dict set result $point [dict get $cell clock]-$pin-$edge delay [expr {1e9 * [alcorn::char::figure $figures d_${pin}_${edge}_0 $run]}]
                dict set result $point [dict get $cell clock]-$pin-$edge slew [expr {1e9 * [alcorn::char::figure $figures t_${pin}_${edge}_0 $run]}]
            }
        }
        dict set result $point [dict merge [dict get $result $point] [clearpoint $cell $chosen [file join $dir p$k]]]
        if {$presets ne {}} {
            dict set result $point [dict merge [dict get $result $point] \
                [clearpoint $cell $presets [file join $dir p$k preset] preset]]
        }
        incr k
    }
    return $result
}

# Run folders of the clear decks at every point, each output in the
# states chosen for it, under DIR/pK/OUTPUT/STATE
proc alcorn::verify::clearruns {ctx points chosen dir {which clear}} {
    set dirs {}
    set k 0
    foreach point $points {
        lassign $point slew load
        dict for {output states} $chosen {
            foreach side $states {
                lassign [alcorn::char::cleardeck $ctx $side [expr {$slew * 1e-9}] [list [expr {$load * 1e-12}]] $output $which] text
                set folder [file join $dir p$k [expr {$which eq "clear" ? {} : $which}] $output [alcorn::char::sidename $side]]
                lappend dirs [alcorn::char::batch $folder $text]
            }
        }
        incr k
    }
    return $dirs
}

# The clear arcs at one point, whose runs lie in DIR by output and side
# state: each figure the largest over the states chosen for its output
proc alcorn::verify::clearpoint {cell chosen dir {which clear}} {
    set result {}
    foreach {pin edge} [alcorn::char::cleared $cell $which] {
        foreach {kind name} {d delay t slew} {
            set worst {}
            foreach side [dict get $chosen $pin] {
                set run [file join $dir $pin [alcorn::char::sidename $side]]
                set value [expr {1e9 * [alcorn::char::figure [alcorn::char::figures $run] ${kind}_${pin}_${edge}_0 $run]}]
                if {$worst eq {} || $value > $worst} {
                    set worst $value
                }
            }
            dict set result [dict get $cell $which]-$pin-$edge $name $worst
        }
    }
    return $result
}

# A latch's points from its enable and data decks, a clock gate's from
# its clock deck
proc alcorn::verify::latchdirect {ctx points chosen dir} {
    set cell [dict get $ctx cell]
    set output [lindex [dict get $cell outputs] 0]
    set dirs {}
    set k 0
    foreach point $points {
        lassign $point slew load
        foreach kind [dict keys [alcorn::latch::kinds $cell]] {
            set text [alcorn::latch::deck $ctx $kind [expr {$slew * 1e-9}] [list [expr {$load * 1e-12}]]]
            lappend dirs [alcorn::char::batch [file join $dir p$k $kind] $text]
        }
        incr k
    }

    # the clear arcs, each point the largest over the chosen states
    alcorn::jobs::run [concat $dirs [clearruns $ctx $points $chosen $dir]]

    set result {}
    set k 0
    foreach point $points {
        dict set result $point [expr {$chosen eq {} ? {} : [clearpoint $cell $chosen [file join $dir p$k]]}]
        foreach {kind related} [alcorn::latch::kinds $cell] {
            set run [file join $dir p$k $kind]
            set figures [alcorn::char::figures $run]
            foreach edge [alcorn::latch::edges $ctx $kind] {
                foreach {prefix name} {d delay t slew} {
                    dict set result $point $related-$output-$edge $name \
                        [expr {1e9 * [alcorn::char::figure $figures ${prefix}_${output}_${edge}_0 $run]}]
                }
            }
        }
        incr k
    }
    return $result
}

# SIDE STATES
# The characterisation's probes give the side states only when every one
# of them has finished. Otherwise, as on a fresh clone or after a stopped
# build, the same probes run under build/verify, because a probe folder
# without its done file may hold a half-written output.
proc alcorn::verify::slowest {ctx {which clear}} {
    set finished 1
    foreach {output edge} [alcorn::char::cleared [dict get $ctx cell] $which] {
        foreach side [alcorn::char::sides $ctx] {
            foreach end {0 1} {
                if {![alcorn::jobs::finished [alcorn::char::probedir $ctx $which $output $side $end]]} {
                    set finished 0
                }
            }
        }
    }
    if {!$finished} {
        dict set ctx dir [alcorn::path build verify [dict get $ctx corner] [dict get $ctx cell name]]
        alcorn::jobs::run [alcorn::char::probejobs $ctx $which]
    }
    return [alcorn::char::slowest $ctx $which]
}

proc alcorn::verify::unseen {cellname corner library} {
    set ctx [alcorn::char::context $cellname $corner]
    set cell [dict get $ctx cell]
    set dir [alcorn::path build verify $corner $cellname unseen]
    lassign [dict get $ctx grids delay] index1 index2
    set points [points $index1 $index2]
    set chosen [expr {[dict get $cell clear] eq {} ? {} : [slowest $ctx]}]
    set arcs [lmap arc [dict get $cell arcs] {
        expr {[dict get $arc type] in {rising_edge falling_edge clear preset combinational} ? $arc : [continue]}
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
    set options [alcorn::options $args [list library [alcorn::path build liberty sample sg13g2_alcorn_$corner.lib] report {} jobs 0]]
    set library [file normalize [dict get $options library]]
    set report [dict get $options report]
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 0} {
        alcorn::usage "--jobs must be a count, not '$jobs'"
    }
    if {$jobs > 0} {
        set ::env(ALCORN_JOBS) $jobs
    }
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

# CONSTRAINTS AT UNSEEN PAIRS
# Seeded off-grid slew pairs cover every interval of both axes of each
# constraint table, and seeded slews (four at least) every interval of each
# pulse-width table. Every trial runs from rest on the check's own decks
# (recheck.tcl). At each point, with its own relaxed trial, the model
# value that OpenSTA reads moved MARGIN to the passing side must pass and
# moved MARGIN to the failing side must fail. The first point of a table
# and its first miss on each side are bisected for their errors.

# Timing check type and constrained edge of each table, as OpenSTA names
# them
proc alcorn::verify::checkkind {table} {
    set type [dict get $table type]
    if {[regexp {^non_seq_(setup|hold)_(rising|falling)$} $type -> kind]} {
        return [list "non-sequential $kind" [dict get $table edge]]
    }
    if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $type -> kind]} {
        alcorn::fail "constraint check: no OpenSTA check for $type"
    }
    return [list $kind [dict get $table edge]]
}

# OpenSTA times a non-sequential check only where its related pin carries
# a clock, so those tables get a run of their own with the clock there.
proc alcorn::verify::checkscript {library cell tables pairs} {
    set clock [dict get $cell clock]
    dict for {name table} $tables {
        if {[dict exists $table related]} {
            set clock [dict get $table related]
        }
    }
    set others [lmap pin [dict keys [dict get $cell pins]] {
        expr {[dict get $cell pins $pin direction] eq "input" && $pin ne $clock ? $pin : [continue]}
    }]
    set lines [list "read_liberty $library" "read_verilog one.v" "link_design one" \
        "set sta_recovery_removal_checks_enabled 1" \
        "create_clock -name clk -period 20 \[get_ports $clock\]" \
        "set_input_delay 0 -clock clk \[get_ports {$others}\]"]
    dict for {name table} $tables {
        lassign [checkkind $table] kind edge
        set pin [dict get $table pin]
        set delay [expr {$kind in {setup recovery {non-sequential setup}} ? "max" : "min"}]
        foreach pair [dict get $pairs $name] {
            lassign $pair pinslew clockslew
            lappend lines "puts \"@@pair $name $pinslew $clockslew\"" \
                "set_input_transition $pinslew \[get_ports $pin\]" \
                "set_clock_transition $clockslew \[get_clocks clk\]" \
                "report_checks -${edge}_to \[get_pins dut/$pin\] -path_delay $delay -digits 6"
        }
    }
    lappend lines exit
    return [join $lines \n]
}

# Model values in ns by table and pair. OpenSTA prints a setup or
# recovery time (a non-sequential setup time too) as minus the table
# value and a hold or removal time as the value itself; a latch's setup
# time stands in its time-borrowing lines, also as minus the table value.
proc alcorn::verify::parsechecks {text source tables} {
    set result {}
    set name {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^@@pair (\S+) (\S+) (\S+)$} $line -> name pinslew clockslew]} {
            if {![dict exists $tables $name]} {
                alcorn::fail "$source:$number: no table $name"
            }
            set pair [list $pinslew $clockslew]
        } elseif {[regexp {^\s*(\S+)\s+\S+\s+library (setup|hold|recovery|removal|non-sequential setup|non-sequential hold) time$} $line -> value kind]
                  || [regexp {^library (setup) time\s+(\S+)$} $line -> kind value]} {
            if {$name eq {}} {
                alcorn::fail "$source:$number: a check before its pair"
            }
            if {![string is double -strict $value]} {
                alcorn::fail "$source:$number: '$value' is not a number"
            }
            if {$kind ne [lindex [checkkind [dict get $tables $name]] 0]} {
                alcorn::fail "$source:$number: a $kind time for $name"
            }
            if {[dict exists $result $name $pair]} {
                alcorn::fail "$source:$number: a second $kind time of $name at $pair"
            }
            dict set result $name $pair [expr {$kind in {setup recovery {non-sequential setup}} ? -$value : $value}]
        } elseif {[regexp {^(Error|Warning)} $line]} {
            alcorn::fail "$source:$number: OpenSTA: $line"
        }
    }
    return $result
}

proc alcorn::verify::modelchecks {library cell tables pairs dir} {
    set clocked [dict filter $tables script {name table} {expr {![dict exists $table related]}}]
    set others [dict filter $tables script {name table} {dict exists $table related}]
    set values {}
    foreach {run part} [list checks $clocked checks-non-seq $others] {
        if {[dict size $part] == 0} continue
        set log [sta $cell $dir $run [checkscript [file normalize $library] $cell $part $pairs]]
        set values [dict merge $values [parsechecks [alcorn::readfile $log] $log $part]]
    }
    dict for {name list} $pairs {
        foreach pair $list {
            if {![dict exists $values $name $pair]} {
                alcorn::fail "$log: OpenSTA gave no value of $name at $pair"
            }
        }
    }
    return $values
}

# Whether a library's cell has a timing group of TYPE on PIN with GROUP
proc alcorn::verify::carries {text cellname pin type group} {
    set start [string first "cell ($cellname)" $text]
    if {$start < 0} {
        return 0
    }
    set next [string first "\n  cell (" $text $start+1]
    set cell [string range $text $start [expr {$next < 0 ? "end" : $next}]]
    set start [string first "pin ($pin)" $cell]
    if {$start < 0} {
        return 0
    }
    set next [string first "pin (" $cell $start+1]
    set body [string range $cell $start [expr {$next < 0 ? "end" : $next}]]
    foreach {whole groups} [regexp -all -inline "timing_type : $type;((?:\\s*\\w+ \\(\\w*\\) \\{\[^\}\]*\\})+)" $body] {
        if {[regexp "\\m$group \\(" $groups]} {
            return 1
        }
    }
    return 0
}

# The figure {pair error model direct} whose error is largest in size
proc alcorn::verify::largest {figures} {
    if {[llength $figures] == 0} {
        alcorn::fail "constraint check: no bisected pair to report"
    }
    set worst {}
    foreach figure $figures {
        set error [lindex $figure 1]
        if {![string is double -strict $error]} {
            alcorn::fail "constraint check: error '$error' is not a number"
        }
        if {$worst eq {} || abs($error) > abs([lindex $worst 1])} {
            set worst $figure
        }
    }
    return $worst
}

# The outcomes of views that share one model value: its passing trial
# passes only where it passes in every view, and its failing trial fails
# where it fails in any
proc alcorn::verify::joined {outcomes} {
    if {[llength $outcomes] == 0} {
        alcorn::fail "constraint check: no outcomes to join"
    }
    set passing pass
    set failing pass
    foreach pair $outcomes {
        if {[llength $pair] != 2} {
            alcorn::fail "constraint check: '$pair' is not a passing and a failing outcome"
        }
        lassign $pair one two
        foreach outcome $pair {
            if {$outcome ni {pass fail}} {
                alcorn::fail "constraint check: '$outcome' is not a trial outcome"
            }
        }
        if {$one eq "fail"} {
            set passing fail
        }
        if {$two eq "fail"} {
            set failing fail
        }
    }
    return [list $passing $failing]
}

# Within when the passing trial passes and the failing one fails
proc alcorn::verify::decide {passing failing} {
    foreach outcome [list $passing $failing] {
        if {$outcome ni {pass fail}} {
            alcorn::fail "constraint check: '$outcome' is not a trial outcome"
        }
    }
    return [expr {$passing eq "pass" && $failing eq "fail" ? "within" : "miss"}]
}

# The job of one view at one point: a constraint table at a slew pair,
# or a pulse-width table in one side state at a slew
proc alcorn::verify::checkjob {ctx view point model kind dir} {
    if {[dict get $view kind] eq "pulse"} {
        return [alcorn::recheck::pulsejob $ctx [dict get $view pin] [dict get $view level] [dict get $view side] \
            [lindex $point 0] $model $kind $dir [dict get $view history]]
    }
    return [alcorn::recheck::constraintjob $ctx [dict get $view table] $point $model $kind $dir [dict get $view history]]
}

proc alcorn::verify::checkresult {dir name} {
    set path [file join $dir result.tcl]
    set result [alcorn::readfile $path]
    if {[catch {dict exists $result $name} exists] || !$exists} {
        alcorn::fail "$path: no $name"
    }
    return [dict get $result $name]
}

# COUNT pairs a table (at least its intervals); EVERY bisects all of them.
# ONLY, when given, limits the check to the tables it names: constraint
# tables by name, pulse-width tables as PIN_LEVEL (CLK_high).
proc alcorn::verify::constraints {cellname corner library jobs {count 0} {every 0} {only {}}} {
    set cell [alcorn::cell::load $cellname]
    set all [alcorn::constraint::tables $cell]
    set pulsenames {}
    foreach arc [alcorn::cell::arcs $cell min_pulse_width] {
        foreach level [dict get $arc levels] {
            lappend pulsenames [dict get $arc pin]_$level
        }
    }
    foreach name $only {
        if {![dict exists $all $name] && $name ni $pulsenames} {
            alcorn::fail "constraint check: $cellname has no table $name"
        }
    }
    set ctx [alcorn::char::context $cellname $corner]
    set dir [alcorn::path build verify $corner $cellname constraints]
    file delete -force $dir

    # constraint tables that the library carries; the views of one pin,
    # type and edge share one library table, its pairs and its verdict
    set text [alcorn::readfile $library]
    set present {}
    set absent {}
    set groups {}
    set pairs {}
    set index 0
    dict for {name table} $all {
        incr index
        if {$only ne {} && $name ni $only} continue
        if {[carries $text $cellname [dict get $table pin] [dict get $table type] [dict get $table edge]_constraint]} {
            dict set present $name $table
            set key [list [dict get $table pin] [dict get $table type] [dict get $table edge]]
            if {![dict exists $groups $key]} {
                lassign [dict get $ctx grids $name] index1 index2
                set shared [points $index1 $index2 $count $index]
            } else {
                set shared [dict get $pairs [lindex [dict get $groups $key] 0]]
            }
            dict lappend groups $key $name
            dict set pairs $name $shared
        } else {
            lappend absent $name
        }
    }

    # pulse-width tables, four slews each; the side states of one table
    # are its views
    set pulses {}
    set slews {}
    foreach {name table} [alcorn::recheck::pulsetables $ctx] {
        incr index
        if {$only ne {} && $name ni $only} continue
        set group [expr {[dict get $table level] eq "high" ? "rise_constraint" : "fall_constraint"}]
        if {[carries $text $cellname [dict get $table pin] min_pulse_width $group]} {
            dict set pulses $name $table
            dict set slews $name [lmap point [points [lindex [dict get $ctx grids pulse] 0] {0 1} 4 $index] {lindex $point 0}]
        } else {
            lappend absent $name
        }
    }
    if {[dict size $present] + [dict size $pulses] == 0} {
        alcorn::fail "$library: no constraint or pulse-width table of $cellname to check"
    }

    # model values that OpenSTA reads
    set checks {}
    if {[dict size $present] > 0} {
        set model [modelchecks $library $cell $present $pairs $dir]
        dict for {key names} $groups {
            set first [lindex $names 0]
            set views {}
            foreach name $names {
                foreach history [alcorn::recheck::histories $cell [dict get $present $name]] {
                    dict set views [list $name $history] [dict create kind constraint table [dict get $present $name] \
                        history $history dir [file join $dir $name $history]]
                }
            }
            dict set checks $key [dict create label [join $names " and "] points [dict get $pairs $first] \
                models [lmap pair [dict get $pairs $first] {dict get $model $first $pair}] views $views]
        }
    }
    if {[dict size $pulses] > 0} {
        set widths [alcorn::recheck::modelpulses $library $cell $pulses $slews $dir]
        dict for {name table} $pulses {
            set views {}
            foreach side [dict get $table sides] {
                foreach history {clocked rest} {
                    set folder [file join $dir pulse $name {*}[expr {$side eq {} ? {} : [alcorn::char::sidename $side]}] $history]
                    dict set views [list $name $side $history] [dict create kind pulse pin [dict get $table pin] \
                        level [dict get $table level] side $side history $history dir $folder]
                }
            }
            dict set checks $name [dict create label "min_pulse_width $name" \
                points [lmap slew [dict get $slews $name] {list $slew}] \
                models [lmap slew [dict get $slews $name] {dict get $widths $name $slew}] views $views]
        }
    }

    # decisions
    set dirs {}
    dict for {key check} $checks {
        set k 0
        foreach point [dict get $check points] value [dict get $check models] {
            dict for {name view} [dict get $check views] {
                lappend dirs [checkjob $ctx $view $point $value decide [file join [dict get $view dir] d$k]]
            }
            incr k
        }
    }
    alcorn::jobs::run $dirs $jobs
    set plans {}
    dict for {key check} $checks {
        set outcomes {}
        for {set k 0} {$k < [llength [dict get $check points]]} {incr k} {
            lappend outcomes [lmap view [dict values [dict get $check views]] {
                checkresult [file join [dict get $view dir] d$k] outcomes
            }]
        }
        dict set plans $key [alcorn::recheck::plan $outcomes $every]
    }

    # bisections, a few per table
    set dirs {}
    dict for {key check} $checks {
        foreach k [dict get $plans $key bisect] {
            dict for {name view} [dict get $check views] {
                lappend dirs [checkjob $ctx $view [lindex [dict get $check points] $k] [lindex [dict get $check models] $k] \
                    bisect [file join [dict get $view dir] b$k]]
            }
        }
    }
    alcorn::jobs::run $dirs $jobs

    # the boundary of a shared table is the largest of its views'
    set rows {}
    set failed 0
    dict for {key check} $checks {
        set figures [lmap k [dict get $plans $key bisect] {
            set value [lindex [dict get $check models] $k]
            set each {}
            dict for {name view} [dict get $check views] {
                set boundary [expr {1e9 * [checkresult [file join [dict get $view dir] b$k] value]}]
                set history [dict get $view history]
                if {![dict exists $each $history] || $boundary > [dict get $each $history]} {
                    dict set each $history $boundary
                }
            }
            set direct [::tcl::mathfunc::max {*}[dict values $each]]
            list [lindex [dict get $check points] $k] [expr {1000 * ($value - $direct)}] $value $direct $each
        }]
        set row [alcorn::recheck::row [dict get $check label] [dict get $plans $key] [dict get $check points] $figures]
        if {[string match {*| FAIL |} $row]} {
            incr failed
        }
        lappend rows $row
    }
    foreach name $absent {
        lappend rows "| $name | left out of the library | | | | | | | | |"
    }
    return [list $failed $rows]
}

proc alcorn::cmd::constraints {args} {
    if {[llength $args] < 2} {
        alcorn::usage
    }
    set args [lassign $args cellname corner]
    set options [alcorn::options $args [list library [alcorn::path build liberty sample sg13g2_alcorn_$corner.lib] \
        report {} jobs 0 pairs 0 bisect first tables {}]]
    set library [file normalize [dict get $options library]]
    if {![file exists $library]} {
        alcorn::fail "$library: no library to check"
    }
    set count [dict get $options pairs]
    if {![string is integer -strict $count] || $count < 0} {
        alcorn::usage "--pairs must be a count, not '$count'"
    }
    if {[dict get $options bisect] ni {first all}} {
        alcorn::usage "--bisect must be first or all, not '[dict get $options bisect]'"
    }
    set every [expr {[dict get $options bisect] eq "all"}]
    lassign [alcorn::verify::constraints $cellname $corner $library [dict get $options jobs] $count $every \
        [dict get $options tables]] failed rows
    set which [expr {$every ? "Every pair is bisected to 1 ps." :
        "The first pair of each table is bisected to 1 ps for its figure, and so is the first missed pair on each side of the model (the passing side where the passing trial failed, the failing side where the failing trial passed). Other misses are listed with the outcomes of their passing and failing trials."}]
    set lines [list "# Constraints of $cellname at $corner at unseen slew pairs" "" \
        "Written by '[join [concat bin/alcorn constraints $cellname $corner $args]]' from [file tail $library]. Every trial is a transient of its own from time zero with no saved state, in every history of the library: clocked, where a cycle of the cell's own clock or enable stores the value and its last edge ends exactly 5 ns before the first trial ramp, and rest, from the operating point with every input at its level before the trial and the closed latches held at the stored value (.ic) while it is found. The recovery and removal tables of a flip-flop's clear and preset also run the asserted history, from the operating point with the clock low and D at the other value and stored, where the clear or preset is asserted and its edge ends exactly 5 ns before the first trial ramp, with no clock edge between. At each seeded off-grid pair (constrained slew, clock slew) of a constraint table, and at seeded slews of a pulse-width table (four at least, one in every interval), the value that OpenSTA reads is checked by two trials 5 ps to either side of it, after the point's own relaxed trial. The passing trial must pass in every history and in every view or side state of the table, and the failing trial must fail in at least one, each with its own relaxed trial. The bisected boundary is the largest over them, and the largest of each history is given beside it. OpenSTA checks pulse widths on clock pins only, so each pulsed pin, an asynchronous one too, is given a clock of its own for that reading. A table passes when every point passes. $which The largest error of the bisections is given." "" \
        "| table | points | within 5 ps | missed, not bisected | bisected point | model (ns) | ngspice (ns) | clocked, rest, asserted (ns) | error | verdict |" \
        "|---|---|---|---|---|---|---|---|---|---|" {*}$rows]
    alcorn::report [alcorn::path build verify $corner $cellname constraints.md] [dict get $options report] "[join $lines \n]\n"
    if {$failed > 0} {
        alcorn::fail "$cellname $corner: $failed constraint tables miss at unseen pairs"
    }
}
