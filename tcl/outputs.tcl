namespace eval alcorn::outputs {}

# The output pins of the two-output flip-flops written again into a
# committed library, from delay decks that load the timed output alone.
# The input pins, with their constraint, pulse-width and passive power
# tables, and the leakage stay as the library holds them.

# TABLES
# The clock, clear and preset tables of a flip-flop, from the delay decks
# alone. The run folders are those of bin/alcorn char, so either step
# resumes from the other's finished jobs.
proc alcorn::outputs::tables {cellname corner workers} {
    set cell [alcorn::cell::load $cellname]
    if {[dict get $cell group] ne "ff"} {
        alcorn::fail "$cellname is no flip-flop; only the flip-flops' output pins are written again"
    }
    set ctx [alcorn::char::context $cellname $corner]
    set asyncs {}
    foreach which {clear preset} {
        if {[dict get $cell $which] ne {}} {
            lappend asyncs $which
        }
    }
    set names [concat clock $asyncs]
    set progress [list alcorn::outputs::progress $ctx $names]

    set first [alcorn::char::clockjobs $ctx]
    foreach which $asyncs {
        lappend first {*}[alcorn::char::probejobs $ctx $which]
    }
    alcorn::jobs::run $first $workers
    {*}$progress clock
    set chosen {}
    set rest {}
    foreach which $asyncs {
        dict set chosen $which [alcorn::char::slowest $ctx $which]
        lappend rest {*}[alcorn::char::clearjobs $ctx [dict get $chosen $which] $which]
    }
    alcorn::jobs::run $rest $workers
    foreach which $asyncs {
        {*}$progress $which
    }

    set result [dict create cell $cellname corner $corner grids [dict create delay [dict get $ctx grids delay]] \
        clock [alcorn::char::clockresults $ctx]]
    foreach which $asyncs {
        dict set result $which [alcorn::char::clearresults $ctx [dict get $chosen $which] $which]
        dict set result [expr {$which eq "clear" ? "sides" : "presetsides"}] [dict get $chosen $which]
    }
    set path [file join [dict get $ctx dir] outputs.tcl]
    alcorn::writefile $path $result
    return $path
}

# One line as each table finishes, with the core-minutes of the cell's
# run folders so far
proc alcorn::outputs::progress {ctx names name} {
    set minutes [tcl::mathop::+ 0.0 {*}[dict values [alcorn::char::cpu [dict get $ctx dir]]]]
    puts [format "outputs %s %s: %s done, %d of %d tables, %.1f core-minutes in the run folders" \
        [dict get $ctx cell name] [dict get $ctx corner] $name [expr {[lsearch -exact $names $name] + 1}] [llength $names] $minutes]
    flush stdout
}

# LIBRARY TEXT
# Template groups of a library text by their body, so that a table can
# be named after the template of the same variables and indices.
proc alcorn::outputs::templates {text} {
    set result {}
    foreach {whole group name body} [regexp -all -inline -line -- \
            {^  (lu_table_template|power_lut_template) \((\S+)\) \{\n((?:    .*\n)*?)  \}$} $text] {
        dict set result [list $group $body] $name
    }
    return $result
}

# First and last line (0-based) of the group that opens with the line
# HEAD at or after FROM and closes with the line CLOSE; {} if none
proc alcorn::outputs::group {lines head close {from 0} {to end}} {
    set start [lsearch -exact -start $from [lrange $lines 0 $to] $head]
    if {$start < 0} {
        return {}
    }
    set end [lsearch -exact -start $start [lrange $lines 0 $to] $close]
    if {$end < 0} {
        return {}
    }
    return [list $start $end]
}

# The library TEXT read from SOURCE with the output pins of the cell of
# RESULT written again. The new tables take the names of the library's
# own templates, so a delay grid that the library does not hold fails.
proc alcorn::outputs::splice {text result source} {
    variable ::alcorn::liberty::templates
    set cellname [dict get $result cell]
    set cell [alcorn::cell::load $cellname]
    set outputs [dict get $cell outputs]
    set lines [split $text \n]
    set span [group $lines "  cell ($cellname) \{" "  \}"]
    if {$span eq {}} {
        alcorn::fail "$source: no cell $cellname"
    }
    lassign $span cellstart cellend
    set pin [group $lines "    pin ([lindex $outputs 0]) \{" "    \}" $cellstart $cellend]
    if {$pin eq {}} {
        alcorn::fail "$source:[expr {$cellstart + 1}]: cell $cellname has no pin [lindex $outputs 0]"
    }
    set first [lindex $pin 0]

    # the output pins close the cell, in the order the writer gives them
    set at $first
    foreach output $outputs {
        set head "    pin ($output) \{"
        if {[lindex $lines $at] ne $head} {
            alcorn::fail "$source:[expr {$at + 1}]: expected '[string trim $head]' of cell $cellname"
        }
        set at [expr {[lsearch -exact -start $at [lrange $lines 0 $cellend] "    \}"] + 1}]
        if {$at <= 0} {
            alcorn::fail "$source:[expr {$cellstart + 1}]: pin $output of cell $cellname is not closed"
        }
    }
    if {$at != $cellend} {
        alcorn::fail "$source:[expr {$at + 1}]: cell $cellname holds more than its output pins after pin [lindex $outputs 0]"
    }

    set spec [alcorn::corners::spec [dict get $result corner]]
    set templates {}
    set written [alcorn::liberty::outputs $result [alcorn::liberty::scales $spec]]
    set own [templates "[alcorn::liberty::templatetext]\n"]
    set kept [templates $text]
    set names {}
    dict for {key name} $own {
        if {![dict exists $kept $key]} {
            alcorn::fail "$source: no template holds the delay grid of $cellname at [dict get $result corner] ([string trim [dict get [lindex $key 1]]])"
        }
        dict set names "($name)" "([dict get $kept $key])"
    }
    set written [split [string map $names [join $written \n]] \n]
    return [join [concat [lrange $lines 0 [expr {$first - 1}]] $written [lrange $lines $cellend end]] \n]
}

# The library TEXT without the cell CELLNAME
proc alcorn::outputs::without {text cellname source} {
    set lines [split $text \n]
    set span [group $lines "  cell ($cellname) \{" "  \}"]
    if {$span eq {}} {
        alcorn::fail "$source: no cell $cellname"
    }
    lassign $span start end
    return [join [lreplace $lines $start $end] \n]
}

# The library TEXT with the cell CELLNAME alone
proc alcorn::outputs::alone {text cellname source} {
    foreach other [lmap {whole name} [regexp -all -inline -line {^  cell \((\S+)\) \{$} $text] {set name}] {
        if {$other ne $cellname} {
            set text [without $text $other $source]
        }
    }
    return $text
}

# The first line with COMMAND named beside the one that wrote the rest
proc alcorn::outputs::stamp {text command source} {
    set lines [split $text \n]
    set head [lindex $lines 0]
    if {![regexp {^/\* Generated by '([^']*)'(.*)\*/$} $head -> before tail]} {
        alcorn::fail "$source:1: not a library that bin/alcorn wrote"
    }
    regsub {^, its output pins written again by '[^']*'} $tail {} tail
    return [join [lreplace $lines 0 0 "/* Generated by '$before', its output pins written again by '$command'$tail*/"] \n]
}

# CENTRE ENTRY
# CLK to the first output, rising and falling, at the entry at index n/2
# of each vector of the cell's rising_edge table in a library text, in ns
proc alcorn::outputs::centre {text cellname source} {
    set cell [alcorn::cell::load $cellname]
    set output [lindex [dict get $cell outputs] 0]
    set lines [split $text \n]
    set span [group $lines "  cell ($cellname) \{" "  \}"]
    if {$span eq {}} {
        alcorn::fail "$source: no cell $cellname"
    }
    set pin [group $lines "    pin ($output) \{" "    \}" {*}$span]
    if {$pin eq {}} {
        alcorn::fail "$source: cell $cellname has no pin $output"
    }
    set body [join [lrange $lines {*}$pin] \n]
    set result {}
    foreach edge {rise fall} {
        set pattern [string map [list EDGE $edge] {timing_type : rising_edge;.*?cell_EDGE \([^)]*\) \{\s*values \(([^;]*)\);}]
        if {![regexp $pattern $body -> values]} {
            alcorn::fail "$source: no cell_$edge of CLK to $output in cell $cellname"
        }
        set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {split [string trim $row {"}] ,}]
        set row [lindex $rows [expr {[llength $rows] / 2}]]
        set value [string trim [lindex $row [expr {[llength $row] / 2}]]]
        if {![string is double -strict $value]} {
            alcorn::fail "$source: cell_$edge of CLK to $output in cell $cellname has no number at its centre entry"
        }
        dict set result $edge $value
    }
    return $result
}

# STEP
# Each cell's tables, its output pins written into the library, and the
# unseen points checked on a library of that cell alone. A cell that
# misses is left out of the library. The verdicts, with CLK to Q at the
# centre entry before and after, go to build/outputs/CORNER.
proc alcorn::cmd::outputs {corner args} {
    set options [alcorn::options $args [list cells {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1} \
        library [alcorn::path liberty sg13g2_alcorn_$corner.lib] \
        output [alcorn::path build outputs $corner sg13g2_alcorn_$corner.lib] jobs 0]]
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 0} {
        alcorn::usage "--jobs must be a count, not '$jobs'"
    }
    set library [dict get $options library]
    set text [alcorn::readfile $library]
    # a second run would take its own tables for the ones they replaced
    if {[string match "*, its output pins written again by *" [lindex [split $text \n] 0]]} {
        alcorn::fail "$library:1: its output pins were written again by bin/alcorn outputs already; give the library they replace with --library"
    }
    set command [join [concat bin/alcorn outputs $corner $args]]
    set dir [alcorn::path build outputs $corner]
    set failed {}
    foreach cellname [dict get $options cells] {
        if {[string first "\n  cell ($cellname) \{" $text] < 0} {
            puts "outputs $corner: $cellname is not in [file tail $library], so none of its tables are written again"
            continue
        }
        set path [alcorn::outputs::tables $cellname $corner $jobs]
        set result [alcorn::readfile $path]
        set before [alcorn::outputs::centre $text $cellname $library]
        set text [alcorn::outputs::splice $text $result $library]
        set after [alcorn::outputs::centre $text $cellname $library]

        # the unseen points on a library of the cell alone
        set alone [file join $dir $cellname.lib]
        alcorn::writefile $alone [alcorn::outputs::alone $text $cellname $library]
        lassign [alcorn::verify::unseen $cellname $corner $alone] misses rows count
        set minutes 0.0
        dict for {part value} [alcorn::char::cpu [file dirname $path]] {
            if {$part in {clock clear clear_preset probe probe_preset}} {
                set minutes [expr {$minutes + $value}]
            }
        }
        set checks [tcl::mathop::+ 0.0 {*}[dict values [alcorn::char::cpu [alcorn::path build verify $corner $cellname unseen]]]]
        set verdict [dict create cell $cellname corner $corner status [expr {$misses == 0 ? "pass" : "miss"}] \
            before $before after $after unseen $rows points $count minutes [list $minutes $checks]]
        alcorn::writefile [file join $dir $cellname.verdict] $verdict
        puts [format "outputs %s %s: %s, CLK to %s at the centre entry %s to %s ns rising, %s to %s ns falling, %.1f + %.1f core-minutes" \
            $corner $cellname [dict get $verdict status] [lindex [dict get [alcorn::cell::load $cellname] outputs] 0] \
            [dict get $before rise] [dict get $after rise] [dict get $before fall] [dict get $after fall] $minutes $checks]
        flush stdout
        if {$misses > 0} {
            lappend failed $cellname
            set text [alcorn::outputs::without $text $cellname $library]
        }
    }
    alcorn::writefile [dict get $options output] [alcorn::outputs::stamp $text $command $library]
    puts "outputs $corner: [dict get $options output]"
    if {$failed ne {}} {
        alcorn::fail "$corner: [join $failed {, }] miss at unseen points and are left out of [dict get $options output]"
    }
}

# SUMMARY
# The largest error of the unseen-point rows of one kind (delay or
# slew), as {percent table}, from the rows that alcorn::verify::unseen
# gives
proc alcorn::outputs::largest {rows kind source} {
    set worst {}
    set table {}
    foreach row $rows {
        set cells [lmap cell [split [string trim $row |] |] {string trim $cell}]
        if {[llength $cells] != 7 || ![regexp {^(\S+) (delay|slew)$} [lindex $cells 0] -> name what]
                || ![regexp {^([-+]?[0-9.]+) %$} [lindex $cells 5] -> error] || ![string is double -strict $error]} {
            alcorn::fail "$source: unseen-point row '$row' is garbled"
        }
        if {$what ne $kind} continue
        if {$worst eq {} || abs($error) > abs($worst)} {
            set worst $error
            set table $name
        }
    }
    if {$worst eq {}} {
        alcorn::fail "$source: no unseen-point row of $kind"
    }
    return [list $worst $table]
}

proc alcorn::cmd::outputsummary {args} {
    set options [alcorn::options $args {corners {} report {}}]
    set corners [dict get $options corners]
    if {$corners eq {}} {
        alcorn::usage "--corners names no corner"
    }
    set rows {}
    set total 0.0
    foreach corner $corners {
        set paths [lsort [glob -nocomplain [alcorn::path build outputs $corner *.verdict]]]
        if {$paths eq {}} {
            alcorn::fail "[alcorn::path build outputs $corner]: no verdict of bin/alcorn outputs $corner"
        }
        foreach path $paths {
            set verdict [alcorn::readfile $path]
            foreach key {cell status before after unseen minutes} {
                if {[catch {dict exists $verdict $key} present] || !$present} {
                    alcorn::fail "$path: no $key"
                }
            }
            set moves {}
            foreach edge {rise fall} {
                set before [dict get $verdict before $edge]
                set after [dict get $verdict after $edge]
                if {![string is double -strict $before] || ![string is double -strict $after] || $before <= 0} {
                    alcorn::fail "$path: CLK to Q $edge '$before' to '$after' is no pair of delays"
                }
                lappend moves [format "%.1f to %.1f ps (%+.2f %%)" [expr {$before * 1e3}] [expr {$after * 1e3}] \
                    [expr {100.0 * ($after - $before) / $before}]]
            }
            lassign [alcorn::outputs::largest [dict get $verdict unseen] delay $path] delay delaytable
            lassign [alcorn::outputs::largest [dict get $verdict unseen] slew $path] slew slewtable
            lassign [dict get $verdict minutes] tables checks
            set total [expr {$total + $tables + $checks}]
            lappend rows [format "| %s | %s | %s | %s | %s | %+.2f %% (%s) | %+.2f %% (%s) | %.1f + %.1f |" \
                $corner [dict get $verdict cell] [dict get $verdict status] {*}$moves $delay $delaytable $slew $slewtable $tables $checks]
        }
    }
    set lines [list "# Output pins with the other output open" "" \
        "Written by 'bin/alcorn outputsummary --corners \"$corners\"' from the verdicts of 'bin/alcorn outputs CORNER' under build/outputs, [format %.1f $total] core-minutes in all. The delay, transition and internal power tables of the output pins of each two-output flip-flop were taken again with the timed output carrying the table's load and the other output open, and written into the committed library of the corner in place of the tables taken with both outputs loaded alike. The input pins and leakage were kept. CLK to Q is given at the entry with index n/2 in each vector, counting from 0, before and after. Each cell was then checked at 12 unseen points per table against OpenSTA's reading of a library of that cell alone (within 5 % or 2 ps), and a cell that missed is left out of the library. Core-minutes are those of the tables plus the check. A cell that the corner's library does not hold has no row." "" \
        "| corner | cell | unseen points | CLK to Q rise | CLK to Q fall | worst delay | worst slew | core-minutes |" \
        "|---|---|---|---|---|---|---|---|" {*}$rows]
    alcorn::report [alcorn::path build outputs summary.md] [dict get $options report] "[join $lines \n]\n"
}
