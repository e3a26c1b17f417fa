namespace eval alcorn::settle {
    variable quiets {5e-9 10e-9}       ;# s, the rest that is compared
    variable windows {2e-9 4e-9}       ;# s, the trial window after the last edge that is compared
    variable steps {-5e-12 0 5e-12}    ;# s, from the boundary
    variable bound 0.05e-12            ;# s, largest move of a delay with the quiet time
    variable windowbound 0.1e-12       ;# s, largest move of a delay with the window
}

# ENTRIES
# The four corners of a table's grid, as {i j pinslew clockslew} in ns.
# The largest-slew entry is the last one.
proc alcorn::settle::entries {grid} {
    lassign $grid pinslews clockslews
    set result {}
    foreach i [list 0 [expr {[llength $pinslews] - 1}]] {
        foreach j [list 0 [expr {[llength $clockslews] - 1}]] {
            lappend result [list $i $j [lindex $pinslews $i] [lindex $clockslews $j]]
        }
    }
    return [lsort -unique $result]
}

# The deck of a table built with QUIET seconds of rest before the trials
proc alcorn::settle::deck {ctx table pinslew clockslew quiet} {
    set saved $alcorn::char::quiet
    set alcorn::char::quiet $quiet
    try {
        return [alcorn::constraint::deck $ctx $table $pinslew $clockslew]
    } finally {
        set alcorn::char::quiet $saved
    }
}

proc alcorn::settle::dir {base quiet} {
    return [file join $base q[format %g [expr {$quiet * 1e9}]]]
}

# One job at one entry and quiet time: the relaxed trial, the boundary
# (bisected, or BOUNDARY where given) and a trial at every step from it,
# each trial stopping AFTER seconds past its last edge where given, in a
# folder of its own for each KIND of such run
proc alcorn::settle::job {ctx table base quiet pinslew clockslew boundary {after {}} {kind given}} {
    variable steps
    set sp [expr {$pinslew * 1e-9}]
    set sc [expr {$clockslew * 1e-9}]
    set built [deck $ctx $table $sp $sc $quiet]
    set prep [file join [dir $base $quiet] prep]
    set wide [expr {0.5e-9 + [alcorn::char::ramp $sp] / 2}]
    set relaxed [alcorn::constraint::relaxed $sp $sc]
    set settings [dict create mode probe rule [dict get $table rule] expect [dict get $table expect] \
        rail [alcorn::constraint::rail $table] vdd [dict get $ctx vdd] offset $relaxed passing high \
        bracket [list [expr {-$wide}] $wide] steps $steps \
        low [expr {min(-31 * $wide, $relaxed)}] high [expr {max(31 * $wide, $relaxed)}] \
        window [dict get $built window] step [dict get $ctx maxstep]]
    if {$boundary ne {}} {
        dict set settings boundary $boundary
    }
    set folder [file join [dir $base $quiet] [string map {. p} e[format %g $pinslew]_[format %g $clockslew]]]
    if {$after ne {}} {
        dict set settings window rest $after
        set folder [file join [dir $base $quiet] w[format %g [expr {$after * 1e9}]][expr {$kind eq "given" ? "" : "b"}] [file tail $folder]]
    }
    return [alcorn::constraint::trialjob $folder [dict get $built deck] $settings [alcorn::constraint::saved [file dirname $prep]]]
}

# RUN
# Per table, a preparing run for each quiet time, then the entries at
# the shorter quiet time, whose boundaries the longer ones reuse. Quiet
# times past the first two (SWEEP) run at the largest-slew entry only.
# Last, the trials at the shorter quiet time are run again with the
# longer trial window, kept under the key window, and the boundary is
# bisected again with it, kept under the key windowed.
proc alcorn::settle::run {cellname corner names workers {sweep {}}} {
    variable quiets
    variable windows
    if {[lindex $windows 0] != $alcorn::constraint::rest} {
        alcorn::fail "settle: the shorter window [lindex $windows 0] is not the trials' [set alcorn::constraint::rest]"
    }
    foreach quiet $sweep {
        if {![string is double -strict $quiet] || $quiet <= [lindex $quiets end]} {
            alcorn::fail "settle: a sweep time must be a number of seconds above [lindex $quiets end], not '$quiet'"
        }
    }
    set all [alcorn::constraint::tables [alcorn::cell::load $cellname]]
    if {$names eq {}} {
        set names [dict keys $all]
    }
    foreach name $names {
        if {![dict exists $all $name]} {
            alcorn::fail "settle: $cellname has no table $name"
        }
    }
    set ctx [alcorn::char::context $cellname $corner]
    set root [alcorn::path build settle $corner $cellname]
    set fast [dict get $ctx fast]

    set dirs {}
    foreach name $names {
        foreach quiet [concat $quiets $sweep] {
            set built [deck $ctx [dict get $all $name] $fast $fast $quiet]
            lappend dirs [alcorn::char::batch [file join [dir [file join $root $name] $quiet] prep] [dict get $built prep]]
        }
    }
    alcorn::jobs::run $dirs $workers

    set results {}
    foreach quiet [concat $quiets $sweep] {
        set dirs {}
        set plan {}
        foreach name $names {
            set entries [entries [dict get $ctx grids $name]]
            if {$quiet ni $quiets} {
                set entries [lrange $entries end end]
            }
            foreach entry $entries {
                lassign $entry i j pinslew clockslew
                set boundary [expr {$quiet == [lindex $quiets 0] ? {} : [dict get $results $name $entry [lindex $quiets 0] boundary]}]
                set job [job $ctx [dict get $all $name] [file join $root $name] $quiet $pinslew $clockslew $boundary]
                lappend dirs $job
                lappend plan $name $entry $job
            }
        }
        alcorn::jobs::run $dirs $workers
        foreach {name entry job} $plan {
            dict set results $name $entry $quiet [alcorn::readfile [file join $job result.tcl]]
        }
        puts "settle $cellname $corner: [format %g [expr {$quiet * 1e9}]] ns of quiet time done"
        flush stdout
    }

    set short [lindex $quiets 0]
    set dirs {}
    set plan {}
    dict for {name entries} $results {
        dict for {entry pair} $entries {
            if {![dict exists $pair [lindex $quiets 1]]} continue
            lassign $entry i j pinslew clockslew
            set job [job $ctx [dict get $all $name] [file join $root $name] $short $pinslew $clockslew \
                [dict get $pair $short boundary] [lindex $windows 1]]
            set own [job $ctx [dict get $all $name] [file join $root $name] $short $pinslew $clockslew \
                {} [lindex $windows 1] bisected]
            lappend dirs $job $own
            lappend plan $name $entry window $job $name $entry windowed $own
        }
    }
    alcorn::jobs::run $dirs $workers
    foreach {name entry key job} $plan {
        dict set results $name $entry $key [alcorn::readfile [file join $job result.tcl]]
    }
    puts "settle $cellname $corner: [format %g [expr {[lindex $windows 1] * 1e9}]] ns of trial window done"
    flush stdout
    return $results
}

# COMPARISON
# The figure that a step gives: the delay where the output crossed, or
# else its largest excursion from the start rail, in volts
proc alcorn::settle::figure {figures} {
    if {[dict exists $figures delay]} {
        return [list delay [dict get $figures delay]]
    }
    foreach name {vmin vmax} {
        if {![dict exists $figures $name]} {
            alcorn::fail "settle: a trial without delay lacks $name"
        }
    }
    return [list level [expr {[dict get $figures vmax] - [dict get $figures vmin]}]]
}

# The largest move between two probe results, as {kind size}: a delay in
# seconds, else a level in volts, or {edge 1} where only one crossed
proc alcorn::settle::move {first second} {
    set worst {}
    set firstprobes [dict get $first probes]
    set secondprobes [dict get $second probes]
    if {[llength $firstprobes] != [llength $secondprobes]} {
        alcorn::fail "settle: the two runs have different steps"
    }
    foreach one $firstprobes two $secondprobes {
        lassign [figure [lindex $one 1]] kind1 value1
        lassign [figure [lindex $two 1]] kind2 value2
        if {$kind1 ne $kind2} {
            return [list edge 1]
        }
        set size [expr {abs($value2 - $value1)}]
        if {$worst eq {} || ([lindex $worst 0] eq "level" && $kind1 eq "delay")
                || ($kind1 eq [lindex $worst 0] && $size > [lindex $worst 1])} {
            set worst [list $kind1 $size]
        }
    }
    return $worst
}

# The push-out slope at the boundary, in seconds of delay per second of
# offset: from the boundary trial to the one a step to the passing side.
# Empty where either has no delay.
proc alcorn::settle::slope {result} {
    set probes [dict get $result probes]
    set at {}
    foreach probe $probes {
        lassign $probe step figures
        if {$step == 0 && [dict exists $figures delay]} {
            set at [dict get $figures delay]
        }
    }
    foreach probe $probes {
        lassign $probe step figures
        if {$step > 0 && $at ne {} && [dict exists $figures delay]} {
            return [expr {abs($at - [dict get $figures delay]) / $step}]
        }
    }
    return {}
}

# Per table: the largest-slew entry, the flattest entry (the smallest
# push-out slope) and the largest move over the four corners, from the
# shorter quiet time to the longer one, or with KEY window from the
# shorter trial window to the longer one
proc alcorn::settle::rows {results {key quiet}} {
    variable quiets
    variable bound
    variable windowbound
    lassign $quiets short long
    set limit $bound
    if {$key eq "window"} {
        set long window
        set limit $windowbound
    } elseif {$key ne "quiet"} {
        alcorn::fail "settle: rows compare the quiet time or the window, not '$key'"
    }
    set rows {}
    set failed 0
    dict for {name entries} $results {
        set moves {}
        set flattest {}
        set flat {}
        set largest {}
        dict for {entry pair} $entries {
            if {![dict exists $pair $long]} continue
            set move [move [dict get $pair $short] [dict get $pair $long]]
            dict set moves $entry $move
            set largest $entry
            set slope [slope [dict get $pair $short]]
            if {$slope ne {} && ($flat eq {} || $slope < $flat)} {
                set flat $slope
                set flattest $entry
            }
        }
        set text [list apply {{moves entry} {
            if {$entry eq {}} {
                return "no delay at the boundary"
            }
            lassign [dict get $moves $entry] kind size
            set place "[lindex $entry 2], [lindex $entry 3] ns"
            switch -- $kind {
                delay {return [format "%s: %.3f ps" $place [expr {$size * 1e12}]]}
                level {return [format "%s: no edge, %.2f mV" $place [expr {$size * 1e3}]]}
                edge {return "$place: an edge in one run only"}
            }
        }} $moves]
        set worst 0.0
        set verdict pass
        dict for {entry move} $moves {
            lassign $move kind size
            if {$kind eq "edge" || ($kind eq "delay" && $size > $limit)} {
                set verdict FAIL
            }
            if {$kind eq "delay"} {
                set worst [expr {max($worst, $size)}]
            }
        }
        if {$verdict ne "pass"} {
            incr failed
        }
        set boundaries [lmap {entry pair} $entries {
            expr {[dict exists $pair $long] ? [format %.1f [expr {1e12 * [dict get $pair $short boundary]}]] : [continue]}
        }]
        set row [format "| %s | %s | %s | %s | %.3f ps | %s |" $name [{*}$text $largest] [{*}$text $flattest] \
            [join $boundaries {, }] [expr {$worst * 1e12}] $verdict]
        if {$key eq "window"} {
            # the boundary bisected again with the longer window, its
            # largest move over the entries, with its sign
            set shift {}
            dict for {entry pair} $entries {
                if {![dict exists $pair $long]} continue
                if {![dict exists $pair windowed boundary]} {
                    alcorn::fail "settle: $name [lrange $entry 2 3] has no boundary bisected with the longer window"
                }
                set delta [expr {[dict get $pair windowed boundary] - [dict get $pair $short boundary]}]
                if {$shift eq {} || abs($delta) > abs($shift)} {
                    set shift $delta
                }
            }
            set row [string range $row 0 end-1][format "| %+.2f ps |" [expr {$shift * 1e12}]]
        }
        lappend rows $row
    }
    return [list $failed $rows]
}

# Per table, the largest-slew entry at every quiet time: the relaxed
# delay and the delay at each step from the boundary
proc alcorn::settle::sweeprows {results} {
    set rows {}
    dict for {name entries} $results {
        set entry [lindex [dict keys $entries] end]
        dict for {quiet result} [dict get $entries $entry] {
            if {$quiet in {window windowed}} continue
            set relaxed [dict get $result relaxed]
            set picoseconds [list apply {{figures} {
                if {![dict exists $figures delay]} {
                    return "no edge"
                }
                format %.3f [expr {1e12 * [dict get $figures delay]}]
            }}]
            set cells [lmap probe [dict get $result probes] {{*}$picoseconds [lindex $probe 1]}]
            lappend rows [format "| %s | %s, %s ns | %g | %s | %s |" $name [lindex $entry 2] [lindex $entry 3] \
                [expr {$quiet * 1e9}] [{*}$picoseconds $relaxed] [join $cells {, }]]
        }
    }
    return $rows
}

proc alcorn::cmd::settle {args} {
    if {[llength $args] < 2} {
        alcorn::usage
    }
    set args [lassign $args cellname corner]
    set options [alcorn::options $args {tables {} jobs 0 report {} sweep {}}]
    set results [alcorn::settle::run $cellname $corner [dict get $options tables] [dict get $options jobs] [dict get $options sweep]]
    lassign [alcorn::settle::rows $results] failed rows
    lassign [alcorn::settle::rows $results window] windowfailed windowrows
    set minutes 0.0
    dict for {part value} [alcorn::char::cpu [alcorn::path build settle $corner $cellname]] {
        set minutes [expr {$minutes + $value}]
    }
    set lines [list "# Quiet time of $cellname at $corner" "" \
        [format "Written by '%s'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. %.1f core-minutes." \
            [join [concat bin/alcorn settle $cellname $corner $args]] $minutes] "" \
        "| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |" \
        "|---|---|---|---|---|---|" {*}$rows]
    lappend lines "" [format "The trials at the boundary and 5 ps to either side, with 5 ns of quiet time, were run again with the trial window doubled from %g ns to %g ns after the last trial edge. A table passes when no delay moves by more than 0.1 ps and no trial gains or loses an output edge. The boundary was also bisected again to 0.5 ps with the longer window; the last column gives its largest move over the four entries, later (+) or earlier (-) offsets." \
            {*}[lmap time $alcorn::settle::windows {expr {$time * 1e9}}]] "" \
        "| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict | largest boundary move |" \
        "|---|---|---|---|---|---|---|" {*}$windowrows
    if {[dict get $options sweep] ne {}} {
        lappend lines "" "At the largest-slew entry the trials at the same offsets were also run after longer quiet times." "" \
            "| table | entry | quiet time (ns) | relaxed delay (ps) | delays at -5, 0, +5 ps (ps) |" \
            "|---|---|---|---|---|" {*}[alcorn::settle::sweeprows $results]
    }
    alcorn::report [alcorn::path build settle $corner $cellname.md] [dict get $options report] "[join $lines \n]\n"
    if {$failed > 0 || $windowfailed > 0} {
        alcorn::fail "$cellname $corner: $failed tables move by more than 0.05 ps with the quiet time, $windowfailed by more than 0.1 ps with the window"
    }
}
