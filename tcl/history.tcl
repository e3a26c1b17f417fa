namespace eval alcorn::history {
    variable quiets {2e-9 5e-9 10e-9 20e-9 80e-9}   ;# s, clocked histories
    variable bounding {q5 rest}                     ;# the two stated histories
    variable inner {q10 q20 q80}                    ;# must lie between them
    variable short q2                               ;# reported only
    variable steps {-5e-12 0 5e-12}                 ;# s, from the library's boundary
    variable bounds {delay 0.05e-12 boundary 0.5e-12}
}

# HISTORIES
proc alcorn::history::key {quiet} {
    return q[format %g [expr {$quiet * 1e9}]]
}

proc alcorn::history::names {} {
    variable quiets
    return [concat [lmap quiet $quiets {key $quiet}] rest]
}

proc alcorn::history::quiet {name} {
    return [expr {[string range $name 1 end] * 1e-9}]
}

# ROWS
# One row per constraint table at its largest-slew entry, and one per
# pulse-width table and side state at the last pulse slew
proc alcorn::history::rows {ctx} {
    set cell [dict get $ctx cell]
    set result {}
    dict for {name table} [alcorn::constraint::tables $cell] {
        lassign [dict get $ctx grids $name] pinslews clockslews
        dict set result $name [dict create kind constraint table $table folder $name \
            pinslew [lindex $pinslews end] clockslew [lindex $clockslews end]]
    }
    set slew [lindex [dict get $ctx grids pulse] 0 end]
    foreach arc [alcorn::cell::arcs $cell min_pulse_width] {
        foreach level [dict get $arc levels] {
            foreach side [alcorn::constraint::pulsesides $ctx $arc] {
                set name [dict get $arc pin]_$level
                set folder pulse_$name
                if {$side ne {}} {
                    set sidename [alcorn::char::sidename $side]
                    append name /$sidename
                    append folder /$sidename
                }
                dict set result $name [dict create kind pulse pin [dict get $arc pin] level $level \
                    side $side slew $slew folder $folder]
            }
        }
    }
    return $result
}

# A table name picks its row, a pulse name such as RESET_B_low every
# side state of it
proc alcorn::history::pick {rows names source} {
    if {$names eq {}} {
        return $rows
    }
    set result {}
    foreach name $names {
        set found [dict filter $rows script {row value} {
            expr {$row eq $name || [string match $name/* $row]}
        }]
        if {[dict size $found] == 0} {
            alcorn::fail "history: $source has no constraint or pulse-width table $name"
        }
        set result [dict merge $result $found]
    }
    return $result
}

proc alcorn::history::entry {row} {
    if {[dict get $row kind] eq "constraint"} {
        return "[dict get $row pinslew], [dict get $row clockslew]"
    }
    return [dict get $row slew]
}

# DECKS
# The clocked history's quiet time is that of alcorn::char::quiet while
# the deck is built, so it is set for the build alone.
proc alcorn::history::built {ctx row quiet} {
    set saved $alcorn::char::quiet
    set alcorn::char::quiet $quiet
    try {
        if {[dict get $row kind] eq "constraint"} {
            return [alcorn::constraint::deck $ctx [dict get $row table] \
                [expr {[dict get $row pinslew] * 1e-9}] [expr {[dict get $row clockslew] * 1e-9}]]
        }
        set slew [expr {[dict get $row slew] * 1e-9}]
        return [alcorn::constraint::pulsedeck $ctx [dict get $row pin] [dict get $row level] $slew \
            [expr {2 * [pulserelaxed $slew]}] [dict get $row side]]
    } finally {
        set alcorn::char::quiet $saved
    }
}

proc alcorn::history::pulserelaxed {slew} {
    return [expr {1e-9 + [alcorn::char::ramp $slew]}]
}

# Pass rule and expected level of a row, from its table or pulse deck
proc alcorn::history::class {ctx row built} {
    if {[dict get $row kind] eq "constraint"} {
        set table [dict get $row table]
        return [list [dict get $table rule] [dict get $table expect] [alcorn::constraint::rail $table]]
    }
    set preset [expr {[dict get $row pin] eq [dict get $ctx cell preset]}]
    return [list [dict get $built rule] 1 $preset]
}

# Settings of a probe job in any history: the relaxed trial, then a
# bisection, or trials at STEPS from BOUNDARY where one is given
proc alcorn::history::settings {ctx row built boundary steps} {
    lassign [class $ctx $row $built] rule expect rail
    set settings [dict create mode probe rule $rule expect $expect rail $rail vdd [dict get $ctx vdd] \
        passing high steps $steps]
    if {[dict get $row kind] eq "constraint"} {
        set pinslew [expr {[dict get $row pinslew] * 1e-9}]
        set clockslew [expr {[dict get $row clockslew] * 1e-9}]
        set wide [expr {0.5e-9 + [alcorn::char::ramp $pinslew] / 2}]
        set relaxed [alcorn::constraint::relaxed $pinslew $clockslew]
        dict set settings offset $relaxed
        dict set settings bracket [list [expr {-$wide}] $wide]
        dict set settings low [expr {min(-31 * $wide, $relaxed)}]
        dict set settings high [expr {max(31 * $wide, $relaxed)}]
        dict set settings window [dict get $built window]
        dict set settings step [dict get $ctx maxstep]
    } else {
        set relaxed [pulserelaxed [expr {[dict get $row slew] * 1e-9}]]
        dict set settings offset $relaxed
        dict set settings bracket [list 1e-12 $relaxed]
        dict set settings low 0
        dict set settings high [expr {2 * $relaxed}]
        dict set settings stop [dict get $built stop]
        dict set settings commands [concat [list [alcorn::char::tran $ctx [dict get $built stop]]] [dict get $built measures]]
    }
    if {$boundary ne {}} {
        dict set settings boundary $boundary
    }
    return $settings
}

# JOBS
# Folders: ROOT/ROW/qN/prep holds the preparing run of a clocked
# history, ROOT/ROW/HISTORY/bisect and .../probe the trial jobs.
proc alcorn::history::prepjob {ctx row base history} {
    set built [built $ctx $row [quiet $history]]
    return [alcorn::char::batch [file join $base $history prep] [dict get $built prep]]
}

proc alcorn::history::trialjob {ctx row base history phase boundary steps} {
    set quiet [expr {$history eq "rest" ? $alcorn::char::quiet : [quiet $history]}]
    set built [built $ctx $row $quiet]
    set settings [settings $ctx $row $built $boundary $steps]
    set dir [file join $base $history $phase]
    if {$history eq "rest"} {
        return [alcorn::constraint::restjob $dir $built $settings]
    }
    return [alcorn::constraint::trialjob $dir [dict get $built deck] $settings \
        [alcorn::constraint::saved [file join $base $history]]]
}

# A wave of jobs; a failed job shows up later as its missing result,
# which fails its own row only
proc alcorn::history::wave {dirs workers} {
    if {[catch {alcorn::jobs::run $dirs $workers} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "ALCORN"} {
            return -options $options $message
        }
        puts "history: $message"
        flush stdout
    }
}

# Runs SCRIPT in the caller; a flow error becomes the row's failure
proc alcorn::history::guarded {failuresName name script} {
    upvar 1 $failuresName failures
    if {[dict exists $failures $name]} {
        return 0
    }
    if {[catch {uplevel 1 $script} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "ALCORN"} {
            return -options $options $message
        }
        dict set failures $name $message
        return 0
    }
    return 1
}

# RESULTS
# A probe job's result.tcl read back: its boundary, relaxed delay and,
# per step, {delay SECONDS}, or {swing VOLTS} where the output did not
# cross
proc alcorn::history::result {dir steps} {
    set path [file join $dir result.tcl]
    if {![file exists $path]} {
        alcorn::fail "$path: no probe result"
    }
    set result [alcorn::readfile $path]
    if {[catch {dict size $result}] || ![dict exists $result boundary] || ![dict exists $result probes]} {
        alcorn::fail "$path: not a probe result with a boundary and probes"
    }
    set boundary [dict get $result boundary]
    if {![string is double -strict $boundary]} {
        alcorn::fail "$path: boundary '$boundary' is not a number"
    }
    set relaxed {}
    if {[dict exists $result relaxed delay]} {
        set relaxed [dict get $result relaxed delay]
        if {![string is double -strict $relaxed]} {
            alcorn::fail "$path: relaxed delay '$relaxed' is not a number"
        }
    }
    set probes [dict get $result probes]
    if {[catch {llength $probes} count] || $count != [llength $steps]} {
        alcorn::fail "$path: [llength $steps] probes expected, not '$probes'"
    }
    set figures {}
    foreach probe $probes step $steps {
        if {[catch {lassign $probe at measured outcome}] || [llength $probe] != 3
            || ![string is double -strict $at] || abs($at - $step) > 1e-15 || [catch {dict size $measured}]} {
            alcorn::fail "$path: probe '$probe' is not the step $step with its figures"
        }
        lappend figures [figure $measured $path]
    }
    return [dict create boundary $boundary relaxed $relaxed figures $figures]
}

proc alcorn::history::figure {measured source} {
    if {[dict exists $measured delay]} {
        set delay [dict get $measured delay]
        if {![string is double -strict $delay]} {
            alcorn::fail "$source: delay '$delay' is not a number"
        }
        return [list delay $delay]
    }
    foreach name {vmin vmax} {
        if {![dict exists $measured $name] || ![string is double -strict [dict get $measured $name]]} {
            alcorn::fail "$source: a trial without an output edge lacks $name"
        }
    }
    return [list swing [expr {[dict get $measured vmax] - [dict get $measured vmin]}]]
}

# JUDGEMENT
# RECORDS maps each history to its figures per step, {delay SECONDS},
# {boundary SECONDS} or {swing VOLTS}. At a step where every history
# that the rule reads gives a delay (or a boundary), the inner histories
# must lie within the bounding ones to the bound of that kind. A step
# where they give mixed kinds is undecided, and one where all give
# swings decides nothing, because equal swings pass whatever the
# histories do. A table with no decided step is undecided.
proc alcorn::history::judge {records} {
    variable bounding
    variable inner
    variable short
    variable bounds
    set read [concat $bounding $inner]
    foreach name [concat $read $short] {
        if {![dict exists $records $name]} {
            alcorn::fail "history: no figures of the history $name"
        }
    }
    set count [llength [dict get $records [lindex $read 0]]]
    foreach name [concat $read $short] {
        if {[llength [dict get $records $name]] != $count} {
            alcorn::fail "history: $name has [llength [dict get $records $name]] steps, not $count"
        }
        foreach figure [dict get $records $name] {
            if {[llength $figure] != 2 || [lindex $figure 0] ni {delay boundary swing}
                || ![string is double -strict [lindex $figure 1]]} {
                alcorn::fail "history: figure '$figure' of $name is not a delay, boundary or swing"
            }
        }
    }

    set excursion {}
    set kind {}
    set decided 0
    set mixed {}
    set move {}
    for {set i 0} {$i < $count} {incr i} {
        set figures [lmap name $read {lindex [dict get $records $name] $i}]
        set kinds [lsort -unique [lmap figure $figures {lindex $figure 0}]]
        if {[llength $kinds] > 1} {
            lappend mixed $i
            continue
        }
        if {$kinds ne "swing"} {
            incr decided
            set kind $kinds
            set values [lmap figure $figures {lindex $figure 1}]
            set low [expr {min([lindex $values 0], [lindex $values 1])}]
            set high [expr {max([lindex $values 0], [lindex $values 1])}]
            foreach value [lrange $values 2 end] {
                set outside [expr {max(0.0, $low - $value, $value - $high)}]
                if {$excursion eq {} || $outside > $excursion} {
                    set excursion $outside
                }
            }
        }

        # the short history against the stated one, where both give the same kind
        lassign [lindex [dict get $records $short] $i] shortkind shortvalue
        lassign [lindex [dict get $records [lindex $bounding 0]] $i] statedkind statedvalue
        if {$shortkind eq $statedkind && $shortkind ne "swing"} {
            set difference [expr {$shortvalue - $statedvalue}]
            if {$move eq {} || abs($difference) > abs($move)} {
                set move $difference
            }
        }
    }

    if {$excursion ne {} && $excursion > [dict get $bounds $kind]} {
        set verdict FAIL
        set reason [format "%s %.3f ps outside the band, over %.2f ps" $kind [expr {$excursion * 1e12}] \
            [expr {[dict get $bounds $kind] * 1e12}]]
    } elseif {$mixed ne {}} {
        set verdict undecided
        set reason "an output edge in some histories only at step [join [lmap i $mixed {expr {$i + 1}}] {, }]"
    } elseif {!$decided} {
        set verdict undecided
        set reason "no step where every history gives a delay or boundary"
    } else {
        set verdict pass
        set reason {}
    }
    return [dict create verdict $verdict reason $reason kind $kind excursion $excursion move $move]
}

# RUN
proc alcorn::history::run {cellname corner tables workers {progress {}}} {
    variable bounding
    variable steps
    set ctx [alcorn::char::context $cellname $corner]
    set rows [pick [rows $ctx] $tables $cellname]
    set root [alcorn::path build history $corner $cellname]
    set failures {}
    set outcomes {}
    set histories [names]

    # PREPARING RUNS
    set dirs {}
    dict for {name row} $rows {
        set base [file join $root [dict get $row folder]]
        guarded failures $name {
            set built [built $ctx $row $alcorn::char::quiet]
            dict set rows $name referenced [alcorn::constraint::referenced {*}[lrange [class $ctx $row $built] 0 1]]
            dict set rows $name rule [lindex [class $ctx $row $built] 0]
            set jobs [lmap history $histories {
                expr {$history eq "rest" ? [continue] : [prepjob $ctx $row $base $history]}
            }]
            lappend dirs {*}$jobs
        }
    }
    wave $dirs $workers

    # BOUNDARIES
    # A class with a reference delay bisects the two stated histories,
    # a rail class every history.
    set dirs {}
    dict for {name row} $rows {
        set base [file join $root [dict get $row folder]]
        guarded failures $name {
            set bisected [expr {[dict get $row referenced] ? $bounding : $histories}]
            set jobs [lmap history $bisected {trialjob $ctx $row $base $history bisect {} {}}]
            lappend dirs {*}$jobs
        }
    }
    wave $dirs $workers

    dict for {name row} $rows {
        set base [file join $root [dict get $row folder]]
        guarded failures $name {
            set bisected [expr {[dict get $row referenced] ? $bounding : $histories}]
            set found [dict create]
            foreach history $bisected {
                dict set found $history [dict get [result [file join $base $history bisect] {}] boundary]
            }
            dict set outcomes $name boundaries $found
            dict set outcomes $name library [tcl::mathfunc::max {*}[lmap history $bounding {dict get $found $history}]]
            if {![dict get $row referenced]} {
                set records [dict map {history value} $found {list [list boundary $value]}]
                dict set outcomes $name records $records
                dict set outcomes $name judged [judge $records]
            }
        }
        if {[dict exists $failures $name] || ![dict get $row referenced]} {
            finish $name $row $outcomes $failures $progress
        }
    }

    # DELAYS AT THE LIBRARY'S BOUNDARY
    set dirs {}
    dict for {name row} $rows {
        if {[dict exists $failures $name] || ![dict get $row referenced]} continue
        set base [file join $root [dict get $row folder]]
        guarded failures $name {
            set boundary [dict get $outcomes $name library]
            set jobs [lmap history $histories {trialjob $ctx $row $base $history probe $boundary $steps}]
            lappend dirs {*}$jobs
        }
    }
    wave $dirs $workers

    dict for {name row} $rows {
        if {[dict exists $failures $name] || ![dict get $row referenced]} continue
        set base [file join $root [dict get $row folder]]
        guarded failures $name {
            set records {}
            foreach history $histories {
                set result [result [file join $base $history probe] $steps]
                dict set records $history [dict get $result figures]
                dict set outcomes $name relaxed $history [dict get $result relaxed]
            }
            dict set outcomes $name records $records
            dict set outcomes $name judged [judge $records]
        }
        finish $name $row $outcomes $failures $progress
    }

    dict for {name message} $failures {
        dict set outcomes $name judged [dict create verdict FAIL reason $message kind {} excursion {} move {}]
    }
    return [list $rows $outcomes]
}

# One line as each row finishes
proc alcorn::history::finish {name row outcomes failures progress} {
    if {$progress eq {}} {
        return
    }
    if {[dict exists $failures $name]} {
        {*}$progress $name FAIL [dict get $failures $name]
    } else {
        set judged [dict get $outcomes $name judged]
        set text [format "excursion %s, 5 to 2 ns move %s" [picoseconds [dict get $judged excursion] 3] \
            [picoseconds [dict get $judged move] 3 1]]
        if {[dict get $judged reason] ne {}} {
            append text ", [dict get $judged reason]"
        }
        {*}$progress $name [dict get $judged verdict] $text
    }
}

# REPORT
proc alcorn::history::picoseconds {value digits {signed 0}} {
    if {$value eq {}} {
        return "none"
    }
    return [format [expr {$signed ? "%+.${digits}f ps" : "%.${digits}f ps"}] [expr {$value * 1e12}]]
}

proc alcorn::history::figuretext {figure} {
    lassign $figure kind value
    switch -- $kind {
        delay - boundary {return [format %.3f [expr {$value * 1e12}]]}
        swing {return [format "no edge (%.1f mV)" [expr {$value * 1e3}]]}
    }
}

# Rows of the summary and of the figures per history, and the count of
# rows that failed or stayed undecided
proc alcorn::history::tables {rows outcomes} {
    variable bounding
    set summary {}
    set details {}
    set notes {}
    set bad 0
    dict for {name row} $rows {
        set judged [dict get $outcomes $name judged]
        set verdict [dict get $judged verdict]
        if {$verdict ne "pass"} {
            incr bad
            lappend notes "- $name: [dict get $judged reason]"
        }
        set class [expr {![dict exists $row referenced] ? "" : [dict get $row referenced] ? "delay" : "rail"}]
        set boundaries [expr {[dict exists $outcomes $name boundaries] ? [dict get $outcomes $name boundaries] : {}}]
        set cells [lmap history $bounding {
            if {![dict exists $boundaries $history]} {
                string cat -
            } else {
                format %.1f [expr {1e12 * [dict get $boundaries $history]}]
            }
        }]
        set library -
        if {[dict exists $outcomes $name library]} {
            set library [format %.1f [expr {1e12 * [dict get $outcomes $name library]}]]
        }
        lappend summary [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" $name \
            [expr {[dict exists $row rule] ? "[dict get $row rule] ($class)" : "-"}] [entry $row] {*}$cells $library \
            [picoseconds [dict get $judged excursion] 3] [picoseconds [dict get $judged move] 3 1] $verdict]
        if {![dict exists $outcomes $name records]} continue
        dict for {history figures} [dict get $outcomes $name records] {
            set relaxed -
            if {[dict exists $outcomes $name relaxed $history] && [dict get $outcomes $name relaxed $history] ne {}} {
                set relaxed [format %.3f [expr {1e12 * [dict get $outcomes $name relaxed $history]}]]
            }
            lappend details [format "| %s | %s | %s | %s |" $name [expr {$history eq "rest" ? "rest" : "[string range $history 1 end] ns"}] \
                $relaxed [join [lmap figure $figures {figuretext $figure}] {, }]]
        }
    }
    return [list $bad $summary $details $notes]
}

proc alcorn::cmd::history {args} {
    if {[llength $args] < 2} {
        alcorn::usage
    }
    set args [lassign $args cellname corner]
    set options [alcorn::options $args {tables {} jobs 0 report {}}]
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 0} {
        alcorn::usage "--jobs must be a count, not '$jobs'"
    }
    set started [clock milliseconds]
    set progress [list apply {{cellname corner name verdict text} {
        puts "history $cellname $corner: $name $verdict, $text"
        flush stdout
    }} $cellname $corner]
    lassign [alcorn::history::run $cellname $corner [dict get $options tables] $jobs $progress] rows outcomes
    lassign [alcorn::history::tables $rows $outcomes] bad summary details notes

    set root [alcorn::path build history $corner $cellname]
    set minutes 0.0
    if {[file isdirectory $root]} {
        dict for {part value} [alcorn::char::cpu $root] {
            set minutes [expr {$minutes + $value}]
        }
    }
    set wall [expr {([clock milliseconds] - $started) / 60000.0}]
    set command [join [concat bin/alcorn history $cellname $corner $args]]
    set lines [list "# Clock histories of $cellname at $corner" "" \
        [format "Written by `%s`. The run folders hold %.1f core-minutes of simulation." $command $minutes] "" \
        "Each table is measured at its largest-slew entry (pulse widths at the last slew, in every side state). The library's boundary B is the larger of the clocked boundary after 5 ns of quiet time and the rest boundary, each bisected to 0.5 ps. For a class with a reference delay the delay is taken at B - 5 ps, B and B + 5 ps after 2, 5, 10, 20 and 80 ns of quiet time and from rest, each history with its own relaxed trial, and after 10, 20 and 80 ns it must lie between its values after 5 ns and from rest to 0.05 ps. A step where only some of those histories show the output edge is undecided. For a rail class the boundary itself is bisected in every history and must lie between the two stated ones to 0.5 ps. The move from 5 ns to 2 ns is given for reference and decides nothing." "" \
        "| table | class | entry (ns) | clocked B (ps) | rest B (ps) | B (ps) | largest excursion | move 5 to 2 ns | verdict |" \
        "|---|---|---|---|---|---|---|---|---|" {*}$summary]
    if {$notes ne {}} {
        lappend lines "" "Tables that did not pass:" "" {*}$notes
    }
    if {$details ne {}} {
        lappend lines "" "Figures per history, in ps: the boundary of a rail class, or the delays at B - 5 ps, B and B + 5 ps." "" \
            "| table | history | relaxed delay | figures |" "|---|---|---|---|" {*}$details
    }
    alcorn::report [alcorn::path build history $corner $cellname.md] [dict get $options report] "[join $lines \n]\n"

    # the verdicts once more, for the summary over cells and corners
    set kept [dict map {name row} $rows {
        set judged [dict get $outcomes $name judged]
        dict create verdict [dict get $judged verdict] excursion [dict get $judged excursion] move [dict get $judged move] \
            reason [expr {[dict exists $judged reason] ? [dict get $judged reason] : {}}]
    }]
    alcorn::writefile [alcorn::path build history $corner $cellname.tcl] \
        [dict create command $command minutes $minutes tables $kept]
    puts [format "history %s %s: %.1f core-minutes in the run folders, %.1f minutes on the clock for this call" \
        $cellname $corner $minutes $wall]
    if {$bad > 0} {
        alcorn::fail "$cellname $corner: $bad of [dict size $rows] tables failed or stayed undecided"
    }
}

# SUMMARY
# Per corner and cell, from the verdicts that bin/alcorn history keeps
# beside its reports: the tables measured and passed, each one that did
# not pass with its reason, the largest move from 5 ns to 2 ns, and the
# core-minutes
proc alcorn::cmd::histories {args} {
    set options [alcorn::options $args {corners {} cells {} report {}}]
    if {[dict get $options corners] eq {} || [dict get $options cells] eq {}} {
        alcorn::usage "--corners and --cells must name at least one each"
    }
    set rows {}
    set misses {}
    set total 0.0
    foreach corner [dict get $options corners] {
        foreach cellname [dict get $options cells] {
            set path [alcorn::path build history $corner $cellname.tcl]
            if {![file exists $path]} {
                lappend rows "| $corner | $cellname | not measured | | | |"
                continue
            }
            set kept [alcorn::readfile $path]
            foreach key {command minutes tables} {
                if {[catch {dict exists $kept $key} exists] || !$exists} {
                    alcorn::fail "$path: no $key"
                }
            }
            set passed 0
            set largest {}
            dict for {name table} [dict get $kept tables] {
                foreach key {verdict excursion move} {
                    if {![dict exists $table $key]} {
                        alcorn::fail "$path: table $name has no $key"
                    }
                }
                if {[dict get $table verdict] eq "pass"} {
                    incr passed
                } else {
                    lappend misses "- $cellname at $corner, $name: [dict get $table reason] (`[dict get $kept command]`)"
                }
                set move [dict get $table move]
                if {[string is double -strict $move] && ($largest eq {} || abs($move) > abs([lindex $largest 0]))} {
                    set largest [list $move $name]
                }
            }
            set total [expr {$total + [dict get $kept minutes]}]
            lappend rows [format "| %s | %s | %d | %d | %s | %.1f |" $corner $cellname [dict size [dict get $kept tables]] $passed \
                [expr {$largest eq {} ? "-" : [format "%+.3f ps (%s)" [expr {1e12 * [lindex $largest 0]}] [lindex $largest 1]]}] \
                [dict get $kept minutes]]
        }
    }
    set lines [list "# Clock histories between the two stated ones" "" \
        "Written by 'bin/alcorn histories' from the verdicts of 'bin/alcorn history CELL CORNER', whose reports under build/history give every figure. At the largest-slew entry of every constraint and pulse-width table, clock-to-Q at the library's boundary and 5 ps either side after 10, 20 and 80 ns of quiet time must lie between its values after 5 ns and from rest to 0.05 ps, and for classes judged on a rail the boundary itself, bisected in every history, must lie between to 0.5 ps. The move from 5 ns to 2 ns is given and decides nothing." "" \
        "| corner | cell | tables | passed | largest move from 5 ns to 2 ns | core-minutes |" "|---|---|---|---|---|---|" {*}$rows "" \
        [format "%.1f core-minutes in all." $total]]
    if {$misses ne {}} {
        lappend lines "" "Tables outside the band, or undecided:" "" {*}$misses
    }
    alcorn::report [alcorn::path build history summary.md] [dict get $options report] "[join $lines \n]\n"
    set unmeasured [llength [lsearch -all $rows {*| not measured |*}]]
    if {$misses ne {} || $unmeasured > 0} {
        alcorn::fail "histories: [llength $misses] tables outside the band or undecided, $unmeasured cells not measured"
    }
}
