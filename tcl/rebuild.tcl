namespace eval alcorn::rebuild {}

# The constraint tables whose clocked decks write the stored value over
# the other one before the trial: every table of a latch, the recovery and
# removal tables of a flip-flop's clear and preset.
proc alcorn::rebuild::names {cell} {
    set tables [alcorn::constraint::tables $cell]
    switch -- [dict get $cell group] {
        latch {
            return [dict keys $tables]
        }
        ff {
            set asyncs [list [dict get $cell clear] [dict get $cell preset]]
            return [lmap {name table} $tables {
                expr {[dict get $table pin] in $asyncs && [dict get $table type] in {recovery_rising removal_rising} ? $name : [continue]}
            }]
        }
        default {
            alcorn::fail "[dict get $cell name]: no constraint tables of a [dict get $cell group] are written again"
        }
    }
}

# LIBRARY TEXT
# First and last line of the timing group of PIN with TYPE to RELATED in
# the cell's lines, or of the comment that stands for it; {} if none
proc alcorn::rebuild::span {lines cellname pin type related source} {
    set cell [alcorn::outputs::group $lines "  cell ($cellname) \{" "  \}"]
    if {$cell eq {}} {
        alcorn::fail "$source: no cell $cellname"
    }
    set group [alcorn::outputs::group $lines "    pin ($pin) \{" "    \}" {*}$cell]
    if {$group eq {}} {
        alcorn::fail "$source:[expr {[lindex $cell 0] + 1}]: cell $cellname has no pin $pin"
    }
    lassign $group first last
    for {set at $first} {$at < $last} {incr at} {
        set line [lindex $lines $at]
        if {[string match "      /\* $type to $related*" $line]} {
            return [list $at $at]
        }
        if {$line ne "      timing () \{"} continue
        set end [lsearch -exact -start $at [lrange $lines 0 $last] "      \}"]
        if {$end < 0} {
            alcorn::fail "$source:[expr {$at + 1}]: a timing group of pin $pin of $cellname is not closed"
        }
        set body [lrange $lines $at $end]
        if {"        related_pin : \"$related\";" in $body && "        timing_type : $type;" in $body} {
            return [list $at $end]
        }
        set at $end
    }
    return {}
}

# The table of EDGE in a timing group's lines, as {index1 index2 rows} in
# ns from the library's template, for a prediction to start from; {} when
# the group holds none
proc alcorn::rebuild::table {text lines edge source} {
    set body [join $lines \n]
    if {![regexp "${edge}_constraint \\((\\S+)\\) \\\{\\s*values \\((\[^;\]*)\\);" $body -> template values]} {
        return {}
    }
    if {![regexp -line -- "^  lu_table_template \\($template\\) \\\{\\n((?:    .*\\n)*?)  \\\}\$" $text -> head]} {
        alcorn::fail "$source: no template $template"
    }
    set indices {}
    foreach key {index_1 index_2} {
        if {![regexp "$key \\(\"(\[^\"\]*)\"\\)" $head -> vector]} {
            alcorn::fail "$source: template $template has no $key"
        }
        lappend indices [lmap value [split $vector ,] {string trim $value}]
    }
    set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {
        lmap value [split [string trim $row {"}] ,] {string trim $value}
    }]
    foreach row $rows {
        foreach value $row {
            if {![string is double -strict $value]} {
                alcorn::fail "$source: '$value' in ${edge}_constraint of template $template is not a number"
            }
        }
    }
    if {[llength $rows] != [llength [lindex $indices 0]] || [llength [lindex $rows 0]] != [llength [lindex $indices 1]]} {
        alcorn::fail "$source: ${edge}_constraint of template $template does not fill its template"
    }
    return [list {*}$indices $rows]
}

# The committed tables of NAMES, as char's references: each the one table
# of its pin, type and edge
proc alcorn::rebuild::references {text cell names source} {
    set lines [split $text \n]
    set tables [alcorn::constraint::tables $cell]
    set result {}
    foreach name $names {
        set table [dict get $tables $name]
        set span [span $lines [dict get $cell name] [dict get $table pin] [dict get $table type] [related $cell $table] $source]
        if {$span eq {}} continue
        set found [table $text [lrange $lines {*}$span] [dict get $table edge] $source]
        if {$found ne {}} {
            dict set result $name $found
        }
    }
    return $result
}

proc alcorn::rebuild::related {cell table} {
    return [lindex [lmap arc [alcorn::cell::arcs $cell [dict get $table type]] {
        expr {[dict get $arc pin] eq [dict get $table pin] ? [dict get $arc related] : [continue]}
    }] 0]
}

# The library TEXT with the timing groups of RESULT's constraint tables
# written again, and those of LEAVEOUT as the writer's comment. A template
# that the library lacks is added after its last one.
proc alcorn::rebuild::splice {text result source {leaveout {}}} {
    variable ::alcorn::liberty::templates
    set cellname [dict get $result cell]
    set cell [alcorn::cell::load $cellname]
    set spec [alcorn::corners::spec [dict get $result corner]]
    set time [dict get [alcorn::liberty::scales $spec] time]
    set tables [alcorn::constraint::tables $cell]
    set lines [split $text \n]

    set templates {}
    set arcs {}
    foreach name [dict keys [dict get $result constraint]] {
        set table [dict get $tables $name]
        set arc [lindex [lmap arc [alcorn::cell::arcs $cell [dict get $table type]] {
            expr {[dict get $arc pin] eq [dict get $table pin] ? $arc : [continue]}
        }] 0]
        if {$arc ni $arcs} {
            lappend arcs $arc
        }
    }
    set groups {}
    foreach arc $arcs {
        lappend groups $arc [alcorn::liberty::checkgroup $arc $result $time {constrained_pin_transition related_pin_transition} $leaveout]
    }

    # the writer's template names become the library's
    set own [alcorn::outputs::templates "[alcorn::liberty::templatetext]\n"]
    set kept [alcorn::outputs::templates $text]
    set names {}
    set added {}
    set taken [lmap {whole name} [regexp -all -inline -line {^  (?:lu_table_template|power_lut_template) \((\S+)\) \{$} $text] {set name}]
    dict for {key name} $own {
        if {[dict exists $kept $key]} {
            dict set names "($name)" "([dict get $kept $key])"
            continue
        }
        set fresh $name
        set n 1
        while {$fresh in $taken} {
            set fresh ${name}_r$n
            incr n
        }
        lappend taken $fresh
        dict set names "($name)" "($fresh)"
        lassign $key kind body
        lappend added "  $kind ($fresh) \{" {*}[split [string trimright $body \n] \n] "  \}"
    }

    foreach {arc group} $groups {
        set span [span $lines $cellname [dict get $arc pin] [dict get $arc type] [dict get $arc related] $source]
        if {$span eq {}} {
            alcorn::fail "$source: cell $cellname has no [dict get $arc type] group of [dict get $arc pin] to [dict get $arc related] to write again"
        }
        set written [split [string map $names [join $group \n]] \n]
        set lines [lreplace $lines {*}$span {*}$written]
    }
    if {$added ne {}} {
        set last [lindex [lsearch -all -regexp $lines {^  (lu_table_template|power_lut_template) \(}] end]
        if {$last eq {}} {
            alcorn::fail "$source: no template to add the new ones after"
        }
        set end [lsearch -exact -start $last $lines "  \}"]
        set lines [linsert $lines [expr {$end + 1}] {*}$added]
    }
    return [join $lines \n]
}

# The first line with COMMAND named after those that wrote the rest and
# after every earlier rebuild, each once
proc alcorn::rebuild::stamp {text command source} {
    set lines [split $text \n]
    set head [lindex $lines 0]
    if {![regexp {^/\* Generated by '([^']*)'(.*)\*/$} $head -> before tail]} {
        alcorn::fail "$source:1: not a library that bin/alcorn wrote"
    }
    set earlier {}
    if {[regexp {, constraint tables written again by ('[^']*'(?:, then by '[^']*')*)} $tail -> list]} {
        set earlier [lmap {whole name} [regexp -all -inline {'([^']*)'} $list] {set name}]
        regsub {, constraint tables written again by '[^']*'(?:, then by '[^']*')*} $tail {} tail
    }
    set commands [concat [lmap name $earlier {expr {$name eq $command ? [continue] : $name}}] [list $command]]
    set named [join [lmap name $commands {string cat ' $name '}] ", then by "]
    regsub { from our own ngspice} $tail ", constraint tables written again by $named from our own ngspice" tail
    return [join [lreplace $lines 0 0 "/* Generated by '$before'$tail*/"] \n]
}

# The largest move of each table from the library's old one, read at the
# new grid's points, in ps, as {move pinslew clockslew}; a table that the
# library left out has none
proc alcorn::rebuild::moves {result references} {
    set moves {}
    dict for {name rows} [dict get $result constraint] {
        if {![dict exists $references $name]} continue
        lassign [dict get $result grids $name] pinslews clockslews
        set worst {}
        foreach pinslew $pinslews row $rows {
            foreach clockslew $clockslews value $row {
                set old [alcorn::interp::bilinear {*}[dict get $references $name] $pinslew $clockslew]
                set move [expr {1000 * ($value - $old)}]
                if {$worst eq {} || abs($move) > abs([lindex $worst 0])} {
                    set worst [list $move $pinslew $clockslew]
                }
            }
        }
        dict set moves $name $worst
    }
    return $moves
}

# TABLES
# The chosen tables at the corner in the cell's run folders of char, so
# that either step resumes from the other's finished entries. The
# committed tables steer the predictions.
proc alcorn::rebuild::tables {cellname corner names references workers} {
    set ctx [alcorn::char::context $cellname $corner]
    set all [alcorn::constraint::tables [dict get $ctx cell]]
    set chosen [dict filter $all script {name table} {expr {$name in $names}}]
    alcorn::constraint::grid $ctx $chosen $references $workers \
        [list alcorn::char::progress $ctx [dict keys $chosen]]
    set result [dict create cell $cellname corner $corner grids [dict get $ctx grids]]
    dict for {name table} $chosen {
        dict set result constraint $name [alcorn::char::constraintvalues $ctx $name]
    }
    dict set result histories [alcorn::char::histories $ctx $chosen 0]
    set minutes 0.0
    dict for {part value} [alcorn::char::cpu [dict get $ctx dir]] {
        if {$part in $names} {
            set minutes [expr {$minutes + $value}]
        }
    }
    dict set result minutes $minutes
    set path [file join [dict get $ctx dir] rebuilt.tcl]
    alcorn::writefile $path $result
    return $path
}

# STEP
# Each cell's tables, written into the library and checked on a library
# of that cell alone. A table that misses is left out as the writer
# leaves it out, and a cell whose recovery or removal check would lose
# every table is left out whole. The verdicts go to build/rebuild/CORNER.
proc alcorn::cmd::rebuild {corner args} {
    set options [alcorn::options $args [list cells {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1} \
        library [alcorn::path liberty sg13g2_alcorn_$corner.lib] \
        output [alcorn::path build rebuild $corner sg13g2_alcorn_$corner.lib] jobs 0]]
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 0} {
        alcorn::usage "--jobs must be a count, not '$jobs'"
    }
    set library [dict get $options library]
    set text [alcorn::readfile $library]
    set command [join [concat bin/alcorn rebuild $corner $args]]
    set dir [alcorn::path build rebuild $corner]
    file mkdir $dir
    set failed {}
    foreach cellname [dict get $options cells] {
        if {[string first "\n  cell ($cellname) \{" $text] < 0} {
            puts "rebuild $corner: $cellname is not in [file tail $library], so none of its tables are written again"
            continue
        }
        set cell [alcorn::cell::load $cellname]
        set names [alcorn::rebuild::names $cell]
        set references [alcorn::rebuild::references $text $cell $names $library]
        set result [alcorn::readfile [alcorn::rebuild::tables $cellname $corner $names $references $jobs]]
        set spliced [alcorn::rebuild::splice $text $result $library]

        # the chosen tables on a library of the cell alone
        set alone [file join $dir $cellname.lib]
        alcorn::writefile $alone [alcorn::outputs::alone $spliced $cellname $library]
        lassign [alcorn::verify::constraints $cellname $corner $alone $jobs 0 0 $names] misses rows
        set checks [tcl::mathop::+ 0.0 {*}[dict values [alcorn::char::cpu [alcorn::path build verify $corner $cellname constraints]]]]
        set missed [lsearch -all -inline $rows {*| FAIL |}]
        set verdict [dict create cell $cellname corner $corner status pass missed $missed constraints $rows unseen {} \
            leaveout {} minutes [list [dict get $result minutes] $checks] histories [dict get $result histories] \
            moves [alcorn::rebuild::moves $result $references]]
        if {$misses == 0} {
            set text $spliced
        } else {
            set leaveout [alcorn::release::arcmisses $verdict]
            set bare [alcorn::release::unchecked $result $leaveout]
            if {$leaveout ne {} && $bare eq {}} {
                set text [alcorn::rebuild::splice $text $result $library $leaveout]
                dict set verdict status "tables left out"
                dict set verdict leaveout $leaveout
            } else {
                set text [alcorn::outputs::without $text $cellname $library]
                dict set verdict status "left out"
                dict set verdict bare $bare
            }
            lappend failed $cellname
        }
        alcorn::writefile [file join $dir $cellname.verdict] $verdict
        puts [format "rebuild %s %s: %s, %d tables, %.1f + %.1f core-minutes" $corner $cellname \
            [dict get $verdict status] [llength $names] {*}[dict get $verdict minutes]]
        flush stdout
    }
    alcorn::writefile [dict get $options output] [alcorn::rebuild::stamp $text $command $library]
    puts "rebuild $corner: [dict get $options output]"
    if {$failed ne {}} {
        alcorn::fail "$corner: [join $failed {, }] missed our own checks on tables written again; see [file join $dir CELL.verdict]"
    }
}

# SUMMARY
# The error of a check row and its table names, from the row that
# alcorn::verify::constraints gives
proc alcorn::rebuild::error {row source} {
    set cells [lmap cell [split [string trim $row |] |] {string trim $cell}]
    if {[llength $cells] != 10 || ![regexp {^([-+]?[0-9.]+) ps$} [lindex $cells 8] -> error]
            || ![string is double -strict $error]} {
        alcorn::fail "$source: check row '$row' is garbled"
    }
    return [list $error [lindex $cells 0]]
}

proc alcorn::cmd::rebuildsummary {args} {
    set options [alcorn::options $args {corners {} report {}}]
    set corners [dict get $options corners]
    if {$corners eq {}} {
        alcorn::usage "--corners names no corner"
    }
    set rows {}
    set costs {}
    set totals {}
    set total 0.0
    foreach corner $corners {
        set sum 0.0
        set paths [lsort [glob -nocomplain [alcorn::path build rebuild $corner *.verdict]]]
        if {$paths eq {}} {
            alcorn::fail "[alcorn::path build rebuild $corner]: no verdict of bin/alcorn rebuild $corner"
        }
        foreach path $paths {
            set verdict [alcorn::readfile $path]
            foreach key {cell status constraints minutes histories moves} {
                if {[catch {dict exists $verdict $key} present] || !$present} {
                    alcorn::fail "$path: no $key"
                }
            }
            set worst {}
            foreach row [dict get $verdict constraints] {
                if {[string match "*| left out of the library |*" $row]} continue
                lassign [alcorn::rebuild::error $row $path] error names
                if {$worst eq {} || abs($error) > abs([lindex $worst 0])} {
                    set worst [list $error $names]
                }
            }
            if {$worst eq {}} {
                alcorn::fail "$path: no check row"
            }
            set move {}
            dict for {name figure} [dict get $verdict moves] {
                if {$move eq {} || abs([lindex $figure 0]) > abs([lindex $move 0])} {
                    set move [list [lindex $figure 0] $name [lrange $figure 1 2]]
                }
            }
            set larger 0
            set entries 0
            dict for {name figure} [dict get $verdict histories] {
                incr larger [lindex $figure 0]
                incr entries [lindex $figure 1]
            }
            lassign [dict get $verdict minutes] tables checks
            set total [expr {$total + $tables + $checks}]
            set sum [expr {$sum + $tables + $checks}]
            set spent [alcorn::char::cpu [alcorn::path build char $corner [dict get $verdict cell]]]
            lappend costs [format "| %s | %s | %s |" $corner [dict get $verdict cell] [join [lmap name [dict keys [dict get $verdict histories]] {
                format "%s %.1f" $name [expr {[dict exists $spent $name] ? [dict get $spent $name] : 0.0}]
            }] {, }]]
            lappend rows [format "| %s | %s | %s | %d | %+.1f ps (%s) | %s | %d of %d | %.1f + %.1f |" \
                $corner [dict get $verdict cell] [dict get $verdict status] [dict size [dict get $verdict histories]] \
                {*}$worst [expr {$move eq {} ? "-" : [format "%+.1f ps (%s at %s ns)" [lindex $move 0] [lindex $move 1] [join [lindex $move 2] {, }]]}] \
                $larger $entries $tables $checks]
        }
        lappend totals [format "| %s | %.1f |" $corner $sum]
    }
    set lines [list "# Constraint tables written again" "" \
        "Written by 'bin/alcorn rebuildsummary --corners \"$corners\"' from the verdicts of 'bin/alcorn rebuild CORNER' under build/rebuild, [format %.1f $total] core-minutes in all. Each row's tables were taken again in every history of the library: clocked, where the clocked cycle writes the stored value over the other one before the trial, rest, and for the recovery and removal of a flip-flop's clear and preset also asserted, where the clear or preset is asserted with the clock stopped low and its edge ends exactly 5 ns before the first trial ramp. Removal searches the asserted history and every other table the clocked one, and the other histories step out from that boundary. The tables were spliced into the committed library of the corner in place of the old timing groups and checked by our own constraint check on a library of that cell alone (12 seeded unseen slew pairs per table, within 5 ps in every history, each trial a deck of its own from time zero). The error is the check's at the pair it bisected, model less the largest boundary; the move is the largest change from the library's old table at the new grid's points; the last but one column counts the entries where a history other than the searched one gave the larger value. Core-minutes are those of the tables plus the check. A cell that the corner's library does not hold has no row." "" \
        "| corner | cell | verdict | tables | largest check error | largest move from the old table | another history larger | core-minutes |" \
        "|---|---|---|---|---|---|---|---|" {*}$rows "" \
        "Core-minutes of each table in the run folders:" "" "| corner | cell | tables |" "|---|---|---|" {*}$costs "" \
        "Core-minutes of each corner, tables and checks:" "" "| corner | core-minutes |" "|---|---|" {*}$totals]
    alcorn::report [alcorn::path build rebuild summary.md] [dict get $options report] "[join $lines \n]\n"
}
