namespace eval alcorn::release {}

# ONE CELL
# Its tables (resumed from the run folders), a library of its own, and
# the own checks on that library. The verdict is a dict of status (pass
# or miss), the check rows that missed, and core-minutes.
proc alcorn::release::cell {cellname corner workers from} {
    if {$from eq $corner || ($from ne {} && ![file exists [alcorn::path build char $from $cellname tables.tcl]])} {
        set from {}
    }
    set tables [alcorn::char::run $cellname $corner $workers $from]

    # checks already made on these very tables are not made again
    set kept [alcorn::path build release $corner $cellname.verdict]
    if {[file exists $kept]} {
        set verdict [alcorn::readfile $kept]
        if {[dict exists $verdict text] && [dict get $verdict text] eq [alcorn::readfile $tables]} {
            return $verdict
        }
    }
    set library [alcorn::path build release $corner $cellname.lib]
    alcorn::writefile $library [alcorn::liberty::library $corner [list [alcorn::readfile $tables]] \
        sg13g2_alcorn_${corner}_$cellname "bin/alcorn release $corner"]

    lassign [alcorn::verify::constraints $cellname $corner $library $workers 0 0 {}] constraintmisses constraintrows
    lassign [alcorn::verify::unseen $cellname $corner $library] unseenmisses unseenrows
    set missed [lsearch -all -inline [concat $constraintrows $unseenrows] {*| FAIL |}]

    set minutes [dict create char 0.0 checks 0.0]
    foreach {part dir} [list char [file dirname $tables] checks [alcorn::path build verify $corner $cellname]] {
        dict for {name value} [alcorn::char::cpu $dir] {
            if {$name eq "refine"} continue
            dict set minutes $part [expr {[dict get $minutes $part] + $value}]
        }
    }
    set status [expr {$constraintmisses + $unseenmisses == 0 ? "pass" : "miss"}]
    set verdict [dict create status $status missed $missed minutes $minutes tables $tables \
        constraints $constraintrows unseen $unseenrows text [alcorn::readfile $tables]]
    alcorn::writefile $kept $verdict
    return $verdict
}

# Tables that our own checks judged alike: equal but for leakage, which
# no own check reads
proc alcorn::release::same {tables checked} {
    return [expr {[dict remove $tables leakage] eq [dict remove $checked leakage]}]
}

# ASSEMBLY
# The library of the cells that passed, and a pending row for each cell
# that missed, naming its measured errors. A cell whose misses are all
# constraint tables is written without them, and each stands pending as
# an arc, unless a setup, hold, recovery or removal arc would lose every
# table. Returns {library rows}; the library is empty when no cell is
# written.
proc alcorn::release::assemble {corner verdicts command} {
    set results {}
    set rows {}
    dict for {cellname verdict} $verdicts {
        if {[dict get $verdict status] eq "pass"} {
            lappend results [alcorn::readfile [dict get $verdict tables]]
            continue
        }
        if {[dict get $verdict status] ne "miss" || [llength [dict get $verdict missed]] == 0} {
            alcorn::fail "$cellname at $corner: verdict '[dict get $verdict status]' is neither a pass nor a miss that names its checks"
        }
        set errors [lmap row [dict get $verdict missed] {
            set cells [lmap cell [split [string trim $row |] |] {string trim $cell}]
            list [lindex $cells 0] "[lindex $cells end-1][byhistory $cells]"
        }]
        set tables [arcmisses $verdict]
        set result {}
        if {$tables ne {}} {
            set result [alcorn::readfile [dict get $verdict tables]]
        }
        set bare [unchecked $result $tables]
        if {$tables ne {} && $bare eq {}} {
            dict set result leaveout $tables
            lappend results $result
            foreach error $errors {
                lassign $error names figure
                lappend rows "flow:cells:$cellname/$corner/[lindex [split $names] 0]  left out of $corner by our own checks: $names $figure"
            }
            continue
        }
        set because [expr {$bare eq {} ? {} : ", and without those tables STA would not time [join $bare {, }]"}]
        lappend rows "alcorn:liberty:$cellname/$corner/present  left out of $corner by our own checks: [join [lmap error $errors {join $error}] {; }]$because"
    }
    if {[llength $results] == 0} {
        return [list {} [concat $rows [list "alcorn:liberty:$corner/present  no cell of $corner passed our own checks"]]]
    }
    return [list [alcorn::liberty::library $corner $results {} $command] $rows]
}

# The error in each history of a constraint check row, whose model and
# per-history boundaries stand in its sixth and eighth cells. Rows of
# other checks have no such cells; a history without a bisection reads -.
proc alcorn::release::byhistory {cells} {
    if {[llength $cells] != 10 || [lindex $cells 7] eq "-, -"} {
        return {}
    }
    if {![regexp {^(\S+), (\S+)$} [lindex $cells 7] -> clocked rest]} {
        alcorn::fail "release: '[lindex $cells 7]' of the [lindex $cells 0] row is not a clocked and a rest boundary"
    }
    set model [lindex $cells 5]
    set parts {}
    foreach history {clocked rest} {
        set value [set $history]
        if {![string is double -strict $value] || ![string is double -strict $model]} {
            alcorn::fail "release: the [lindex $cells 0] row gives no number for the model or the $history boundary"
        }
        lappend parts [format "%s %+.1f ps" $history [expr {1000 * ($model - $value)}]]
    }
    return " ([join $parts {, }])"
}

# The setup, hold, recovery and removal arcs that would lose every table
# if TABLES were left out of RESULT, as "TYPE of PIN". A cell written
# without one of them would let STA pass that check unseen, so such a
# cell is left out whole.
proc alcorn::release::unchecked {result tables} {
    if {$tables eq {}} {
        return {}
    }
    set kept {}
    set lost {}
    dict for {name table} [alcorn::constraint::tables [alcorn::cell::load [dict get $result cell]]] {
        if {![dict exists $result constraint $name]} continue
        if {![regexp {^(setup|hold|recovery|removal)_} [dict get $table type]]} continue
        set arc "[dict get $table type] of [dict get $table pin]"
        if {$name in $tables || [dict get $table type] in $tables} {
            if {$arc ni $lost} {
                lappend lost $arc
            }
        } elseif {$arc ni $kept} {
            lappend kept $arc
        }
    }
    return [lmap arc $lost {expr {$arc in $kept ? [continue] : $arc}}]
}

# The constraint tables of a missed verdict, when its misses are all
# constraint rows; else none, and the whole cell is left out
proc alcorn::release::arcmisses {verdict} {
    if {![dict exists $verdict constraints] || ![dict exists $verdict unseen]} {
        return {}
    }
    if {[lsearch -all -inline [dict get $verdict unseen] {*| FAIL |}] ne {}} {
        return {}
    }
    set tables {}
    foreach row [dict get $verdict missed] {
        if {$row ni [dict get $verdict constraints]} {
            return {}
        }
        set name [string trim [lindex [split [string trim $row |] |] 0]]
        lappend tables {*}[lmap word [split $name { }] {expr {$word eq "and" || $word eq {} ? [continue] : $word}}]
    }
    return $tables
}

# With ASSEMBLE, the library is put together from the verdicts already
# made, and a cell without one stands pending as not built.
proc alcorn::cmd::release {corner args} {
    set options [alcorn::options $args [list cells {} jobs 0 hosts {} from {} assemble 0 \
        output [alcorn::path liberty sg13g2_alcorn_$corner.lib]]]
    set cells [dict get $options cells]
    if {[llength $cells] == 0} {
        alcorn::usage "--cells names no cell"
    }
    if {[dict get $options assemble] ni {0 1}} {
        alcorn::usage "--assemble must be 0 or 1, not '[dict get $options assemble]'"
    }
    alcorn::jobs::hosts [dict get $options hosts]
    set verdicts {}
    set unbuilt {}
    foreach cellname $cells {
        set path [alcorn::path build release $corner $cellname.verdict]
        if {[dict get $options assemble]} {
            if {![file exists $path]} {
                lappend unbuilt "alcorn:liberty:$cellname/$corner/present  not built at $corner yet"
                continue
            }
            set verdict [alcorn::readfile $path]
            if {![dict exists $verdict text] || ![alcorn::release::same [alcorn::readfile [dict get $verdict tables]] [dict get $verdict text]]} {
                alcorn::fail "$path: the tables of $cellname at $corner changed after their checks"
            }
        } else {
            set verdict [alcorn::release::cell $cellname $corner [dict get $options jobs] [dict get $options from]]
        }
        dict set verdicts $cellname $verdict
        puts [format "release %s %s: %s, %.1f core-minutes (tables %.1f, own checks %.1f)" $corner $cellname \
            [dict get $verdict status] [tcl::mathop::+ {*}[dict values [dict get $verdict minutes]]] \
            [dict get $verdict minutes char] [dict get $verdict minutes checks]]
        flush stdout
    }

    set command [join [concat bin/alcorn release $corner $args]]
    if {[dict size $verdicts] == 0} {
        set library {}
        set rows [concat $unbuilt [list "alcorn:liberty:$corner/present  no cell of $corner is built yet"]]
    } else {
        lassign [alcorn::release::assemble $corner $verdicts $command] library rows
        set rows [concat $rows $unbuilt]
    }
    set output [dict get $options output]
    if {$library ne {}} {
        alcorn::writefile $output $library
        set written [regexp -all -line {^  cell \(} $library]
        puts "release $corner: $written cells in $output"
    } else {
        file delete -force $output
        puts "release $corner: no library written"
    }
    alcorn::writefile [alcorn::path build release $corner pending] [join $rows \n]\n
    foreach row $rows {
        puts "pending: $row"
    }
}

# SUMMARY
# Per corner and cell: the verdict of our own checks, the largest
# bisected constraint error and unseen-point error, and the core-minutes
# that the tables and the checks took
proc alcorn::cmd::summary {args} {
    set options [alcorn::options $args {report {} corners {} cells {}}]
    set rows {}
    set restrows {}
    set totals {}
    set counts {}
    set worst {}
    foreach corner [dict get $options corners] {
        foreach cellname [dict get $options cells] {
            set path [alcorn::path build release $corner $cellname.verdict]
            if {![file exists $path]} {
                lappend rows "| $corner | $cellname | not built | | | | | | | |"
                continue
            }
            set verdict [alcorn::readfile $path]
            set figures {}
            foreach {checked kind pattern} [list [dict get $verdict constraints] constraint {[-+][0-9.]+ ps} \
                    [dict get $verdict constraints] pulse {[-+][0-9.]+ ps} \
                    [dict get $verdict unseen] delay {[-+][0-9.]+ %} [dict get $verdict unseen] slew {[-+][0-9.]+ %}] {
                set figure [alcorn::release::bykind $checked $kind $pattern]
                lappend figures $figure
                dict lappend worst $corner/$kind [list $figure $cellname]
            }
            set char [dict get $verdict minutes char]
            set checks [dict get $verdict minutes checks]
            dict set totals $corner [expr {([dict exists $totals $corner] ? [dict get $totals $corner] : 0) + $char + $checks}]
            set trials [alcorn::release::trials [dict get $verdict tables]]
            dict update counts $corner count {
                foreach key {entries clocked rest} {
                    dict incr count $key [dict get $trials $key]
                }
            }
            lappend rows [format "| %s | %s | %s | %s | %s | %.1f + %.1f | %s |" $corner $cellname [dict get $verdict status] \
                [join $figures { | }] [alcorn::release::rounds $cellname $corner] $char $checks [alcorn::release::pertrial $trials]]
            lappend restrows [format "| %s | %s | %s |" $corner $cellname [alcorn::release::restlarger [dict get $verdict tables]]]
        }
    }
    set lines [list "# Release build" "" \
        "Written by 'bin/alcorn summary --corners \"[join [dict get $options corners]]\" --cells \"[join [dict get $options cells]]\"' from the verdicts of 'bin/alcorn release CORNER --cells CELL' under build/release. Every constraint and pulse-width table is the larger of the two clock histories, clocked (a cycle of the cell's own clock or enable whose last edge ends exactly 5 ns before the trial) and rest (the operating point with the closed latches held at the stored value while it is found). Each cell is characterised at the corner, written into a library of its own, and checked there in both histories: the constraints at 12 seeded unseen slew pairs per table and the pulse widths at seeded unseen slews (one in every interval, four at least), each trial a transient of its own from time zero (within 5 ps, passing in both histories on the passing side and failing in one on the failing side), and 12 unseen delay and slew points per table (within 5 % or 2 ps). Core-minutes are those of the run folders (tables plus checks). A cell that missed on constraint or pulse-width tables alone is written without them, unless a setup, hold, recovery or removal check would lose every table and the whole cell is left out; signoff/pending names each with its error in both histories." "" \
        "The trials column gives the bisection trials per constraint and pulse-width entry, clocked plus rest, and the most that one entry took; the relaxed trials that a table shares are not counted. Where the clocked search had to widen its bracket (plus and minus 32 ps about the prediction, doubled at most 4 times), it gives the entries widened and the most widenings of one." "" \
        "The error columns give the largest error of each kind: the bisected constraint pairs, the pulse widths at unseen slews, and the unseen delay and slew points. The refinement column gives the rounds of the vectors kept for the cell at the corner in config/grids.tcl, and the size they grew to." "" \
        "| corner | cell | own checks | constraint error | pulse-width error | delay error | slew error | refinement | core-minutes | trials per entry |" \
        "|---|---|---|---|---|---|---|---|---|---|" {*}$rows "" \
        "Per corner, the core-minutes and trials of its cells, and the largest error of each kind over its cells, with the cell; a cell left out or written without a table counts with the error it missed by." "" \
        "| corner | core-minutes | trials per entry | constraint error | pulse-width error | delay error | slew error |" "|---|---|---|---|---|---|---|"]
    set sum 0.0
    dict for {corner minutes} $totals {
        set count [dict get $counts $corner]
        lappend lines [format "| %s | %.1f | %.1f + %.1f | %s |" $corner $minutes \
            [expr {double([dict get $count clocked]) / [dict get $count entries]}] \
            [expr {double([dict get $count rest]) / [dict get $count entries]}] \
            [join [lmap kind {constraint pulse delay slew} {alcorn::release::worstcell [dict get $worst $corner/$kind]}] { | }]]
        set sum [expr {$sum + $minutes}]
    }
    lappend lines "" [format "These %d corners took %.1f core-minutes (%.1f core-hours) in the run folders." \
        [dict size $totals] $sum [expr {$sum / 60.0}]]
    lappend lines "" "Each constraint and pulse-width entry is the larger of the clocked and the rest history. The tables where rest gave the larger value, with the entries where it did and the largest amount:" "" \
        "| corner | cell | tables where rest was the larger |" "|---|---|---|" {*}$restrows
    alcorn::report [alcorn::path build release summary.md] [dict get $options report] "[join $lines \n]\n"
}

# The bisection trials of the constraint and pulse-width entries of a
# cell's tables.tcl, counted in the run folders beside it, on the index
# vectors that the tables record
proc alcorn::release::trials {path} {
    set tables [alcorn::readfile $path]
    foreach key {cell corner grids} {
        if {[catch {dict exists $tables $key} present] || !$present} {
            alcorn::fail "$path: no $key"
        }
    }
    set cell [alcorn::cell::load [dict get $tables cell]]
    set names [alcorn::constraint::tables $cell]
    foreach name [concat [dict keys $names] pulse] {
        if {![dict exists $tables grids $name]} {
            alcorn::fail "$path: no grid of $name"
        }
    }
    set ctx [dict create cell $cell corner [dict get $tables corner] grids [dict get $tables grids] dir [file dirname $path]]
    return [alcorn::char::trials $ctx $names]
}

# The largest figure of one kind of check row: constraint and pulse of
# the constraint check's rows, delay and slew of the unseen points; none
# where the cell has no row of the kind
proc alcorn::release::bykind {rows kind pattern} {
    switch -- $kind {
        constraint {set rows [lmap row $rows {expr {[string match "| min_pulse_width *" $row] ? [continue] : $row}}]}
        pulse {set rows [lmap row $rows {expr {[string match "| min_pulse_width *" $row] ? $row : [continue]}}]}
        delay - slew {set rows [lmap row $rows {expr {[string match "| * $kind |*" $row] ? $row : [continue]}}]}
        default {alcorn::fail "release summary: no kind of check row '$kind'"}
    }
    if {[llength $rows] == 0} {
        return none
    }
    return [largest $rows $pattern]
}

# The refinement rounds kept in config/grids.tcl for CELL at CORNER, as
# "TABLE grown N times, SIZE" per table, or none at the corner
proc alcorn::release::rounds {cellname corner} {
    set kept [alcorn::config grids]
    set key $cellname/$corner
    if {![dict exists $kept $key run]} {
        return "none at the corner"
    }
    set parts {}
    foreach line [dict get $kept $key run] {
        if {![regexp {^(\S+): (kept as started|grown once|grown \d+ times) against} $line -> name rounds]} {
            alcorn::fail "config/grids.tcl: $key run '$line' is not a refinement's line"
        }
        if {![dict exists $kept $key $name]} {
            alcorn::fail "config/grids.tcl: $key runs $name but keeps no vectors of it"
        }
        set size [join [lmap vector [dict get $kept $key $name] {llength $vector}] { by }]
        lappend parts "$name $rounds, $size"
    }
    return [join $parts {; }]
}

# The largest of the cells' figures of one kind, each {figure cell} with
# figure as "+1.0 ps", "-2.00 %" or none, as "FIGURE (CELL)"; none where
# every cell has none
proc alcorn::release::worstcell {figures} {
    set worst {}
    foreach pair $figures {
        lassign $pair figure cellname
        if {$figure eq "none"} continue
        if {![regexp {^[-+]([0-9.]+) (ps|%)$} $figure -> size] || ![string is double -strict $size]} {
            alcorn::fail "release summary: '$figure' of $cellname is not a figure"
        }
        if {$worst eq {} || $size > [lindex $worst 0]} {
            set worst [list $size "$figure ($cellname)"]
        }
    }
    return [expr {$worst eq {} ? "none" : [lindex $worst 1]}]
}

# Trials per entry as "clocked + rest, most M", and the entries whose
# bracket was widened as ", W widened (up to X times)"
proc alcorn::release::pertrial {trials} {
    set entries [dict get $trials entries]
    set text [format "%.1f + %.1f, most %d" [expr {double([dict get $trials clocked]) / $entries}] \
        [expr {double([dict get $trials rest]) / $entries}] [dict get $trials most]]
    if {[dict get $trials widened] > 0} {
        set widest [dict get $trials widest]
        append text [format ", %d widened (up to %s)" [dict get $trials widened] \
            [expr {$widest == 1 ? "once" : "$widest times"}]]
    }
    return $text
}

# The tables of a cell's tables.tcl where the rest history was the larger
# at some entry, as "NAME k of n, up to X ps"
proc alcorn::release::restlarger {path} {
    set result [alcorn::readfile $path]
    if {![dict exists $result histories]} {
        return "single-history tables"
    }
    set parts {}
    dict for {name figures} [dict get $result histories] {
        if {[llength $figures] != 3} {
            alcorn::fail "$path: histories of $name are not {count entries largest}"
        }
        lassign $figures count entries largest
        if {$count > 0} {
            lappend parts [format "%s %d of %d, up to %.1f ps" $name $count $entries [expr {1000 * $largest}]]
        }
    }
    return [expr {$parts eq {} ? "none" : [join $parts {; }]}]
}

# The figure of largest size that PATTERN finds in a list of table rows
proc alcorn::release::largest {rows pattern} {
    set worst {}
    foreach row $rows {
        foreach match [regexp -all -inline $pattern $row] {
            set value [lindex $match 0]
            if {$worst eq {} || abs($value) > abs([lindex $worst 0])} {
                set worst $match
            }
        }
    }
    if {$worst eq {}} {
        alcorn::fail "release summary: no figure in the check rows"
    }
    return $worst
}
