namespace eval alcorn::refine {
    variable rounds 3
    variable delaybound {relative 0.025 absolute 0.001}      ;# half of 5 % or 2 ps, in ns
    variable constraintbound {relative 0 absolute 0.0035}    ;# 5 ps less a margin of 1.5 ps, in ns
}

proc alcorn::refine::key {x y} {
    return [list [format %.6g $x] [format %.6g $y]]
}

# Grid points and the centre and edge midpoints of every grid cell
proc alcorn::refine::points {index1 index2} {
    set result {}
    foreach x $index1 {
        foreach y $index2 {
            dict set result [key $x $y] 1
        }
    }
    for {set i 0} {$i < [llength $index1] - 1} {incr i} {
        set x0 [lindex $index1 $i]
        set x1 [lindex $index1 $i+1]
        set xm [expr {($x0 + $x1) / 2.0}]
        for {set j 0} {$j < [llength $index2] - 1} {incr j} {
            set y0 [lindex $index2 $j]
            set y1 [lindex $index2 $j+1]
            set ym [expr {($y0 + $y1) / 2.0}]
            foreach {x y} [list $xm $ym $xm $y0 $xm $y1 $x0 $ym $x1 $ym] {
                dict set result [key $x $y] 1
            }
        }
    }
    return [dict keys $result]
}

proc alcorn::refine::lookup {cache table x y} {
    set point [key $x $y]
    if {![dict exists $cache $point $table]} {
        alcorn::fail "refinement: no direct value of $table at $point"
    }
    return [dict get $cache $point $table]
}

proc alcorn::refine::grid {cache table index1 index2} {
    return [lmap x $index1 {lmap y $index2 {lookup $cache $table $x $y}}]
}

proc alcorn::refine::merge {index added} {
    return [lsort -real -unique [lmap value [concat $index $added] {format %.6g $value}]]
}

# Rounds of the rule on tables that share one pair of index vectors;
# SIMULATE fills the cache for a list of points. After the last round the
# grid is judged once more, and an interval still unmet fails.
# With OUTCOME, the name of a variable, a grid still unmet after the last
# round is returned as it stands and the variable gets its misses, the
# worst probe and the rounds; without it the grid fails.
proc alcorn::refine::run {tables index1 index2 simulate bound label cache {outcome {}}} {
    variable rounds
    if {$outcome ne {}} {
        upvar 1 $outcome summary
    }
    for {set round 0} {$round <= $rounds} {incr round} {
        set cache [{*}$simulate $index1 $index2 [points $index1 $index2] $cache]
        set added1 {}
        set added2 {}
        set misses {}
        set worst {}
        foreach table $tables {
            set values [grid $cache $table $index1 $index2]
            set result [alcorn::interp::refine $index1 $index2 $values \
                [list alcorn::refine::lookup $cache $table] $bound]
            foreach miss [dict get $result misses] {
                lappend misses [list $table {*}$miss]
            }
            lassign [dict get $result worst] x y direct interpolated
            if {$x ne {} && ($worst eq {} || abs($direct - $interpolated) > abs([lindex $worst 3] - [lindex $worst 4]))} {
                set worst [list $table $x $y $direct $interpolated]
            }
            lappend added1 {*}[lrange [dict get $result index1] 0 end]
            lappend added2 {*}[lrange [dict get $result index2] 0 end]
        }
        set summary [dict create rounds $round misses $misses worst $worst]
        if {[llength $misses] == 0} {
            return [list $index1 $index2]
        }
        if {$round == $rounds && $outcome ne {}} {
            return [list $index1 $index2]
        }
        if {$round == $rounds} {
            set shown [lmap miss [lrange $misses 0 4] {format "%s at %s %s: direct %.4f, table %.4f" {*}$miss}]
            alcorn::fail "$label: [llength $misses] points still miss after $rounds rounds:\n[join $shown \n]"
        }
        set index1 [merge $index1 $added1]
        set index2 [merge $index2 $added2]
        puts "refine $label: round [expr {$round + 1}], [llength $misses] misses, now [llength $index1] by [llength $index2]"
    }
}

# PULSE-WIDTH SLEWS
# One round of the rule on a table of one axis: the midpoint of every
# interval is probed, and where the straight line misses it, it is added.
# Returns misses {slew direct interpolated}, the worst probe and the
# midpoints added.
proc alcorn::refine::line {index values probe bound} {
    if {[llength $index] < 2 || [llength $index] != [llength $values]} {
        alcorn::fail "line refinement: [llength $index] slews and [llength $values] values, where at least two of each are needed"
    }
    foreach x $index value $values {
        if {![string is double -strict $x] || ![string is double -strict $value]} {
            alcorn::fail "line refinement: '$x' and '$value' are not a slew and a value"
        }
    }
    foreach x0 [lrange $index 0 end-1] x1 [lrange $index 1 end] {
        if {$x1 <= $x0} {
            alcorn::fail "line refinement: slews '[join $index]' do not increase"
        }
    }
    foreach name {relative absolute} {
        if {[catch {dict get $bound $name} limit] || ![string is double -strict $limit] || $limit < 0} {
            alcorn::fail "line refinement: bound $name must be a number of at least 0, in '$bound'"
        }
    }
    set misses {}
    set worst {}
    set added {}
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        set x0 [lindex $index $i]
        set x1 [lindex $index $i+1]
        set xm [expr {($x0 + $x1) / 2.0}]
        set direct [{*}$probe $xm]
        if {![string is double -strict $direct]} {
            alcorn::fail "line refinement: probe at $xm returned '$direct', not a number"
        }
        set interpolated [expr {([lindex $values $i] + [lindex $values $i+1]) / 2.0}]
        set miss [expr {abs($direct - $interpolated)}]
        if {$worst eq {} || $miss > abs([lindex $worst 1] - [lindex $worst 2])} {
            set worst [list $xm $direct $interpolated]
        }
        if {$miss > max([dict get $bound relative] * abs($direct), [dict get $bound absolute])} {
            lappend misses [list $xm $direct $interpolated]
            lappend added $xm
        }
    }
    return [dict create misses $misses worst $worst added $added]
}

proc alcorn::refine::lookup1 {cache table x} {
    set point [format %.6g $x]
    if {![dict exists $cache $point $table]} {
        alcorn::fail "refinement: no direct value of $table at $point"
    }
    return [dict get $cache $point $table]
}

# Rounds of the line rule on tables that share one slew vector, as run
# does on two axes. A vector still unmet after the last round is returned
# as it stands, and OUTCOME gets its misses, worst probe and rounds.
proc alcorn::refine::runline {tables index simulate bound label cache outcome} {
    variable rounds
    upvar 1 $outcome summary
    for {set round 0} {$round <= $rounds} {incr round} {
        set points [lsort -unique [concat [lmap x $index {format %.6g $x}] \
            [lmap x0 [lrange $index 0 end-1] x1 [lrange $index 1 end] {format %.6g [expr {($x0 + $x1) / 2.0}]}]]]
        set cache [{*}$simulate $points $cache]
        set added {}
        set misses {}
        set worst {}
        foreach table $tables {
            set values [lmap x $index {lookup1 $cache $table $x}]
            set result [line $index $values [list alcorn::refine::lookup1 $cache $table] $bound]
            foreach miss [dict get $result misses] {
                lappend misses [list $table {*}$miss]
            }
            lassign [dict get $result worst] x direct interpolated
            if {$worst eq {} || abs($direct - $interpolated) > abs([lindex $worst 2] - [lindex $worst 3])} {
                set worst [list $table $x $direct $interpolated]
            }
            lappend added {*}[dict get $result added]
        }
        set summary [dict create rounds $round misses $misses worst $worst]
        if {[llength $misses] == 0 || $round == $rounds} {
            return $index
        }
        set index [merge $index $added]
        puts "refine $label: round [expr {$round + 1}], [llength $misses] misses, now [llength $index] slews"
    }
}

# Pulse widths at slews the cache lacks, each the widest over the side
# states that the characterisation chose for its middle slews, in the
# folders that the characterisation reads at those slews
proc alcorn::refine::pulsesim {ctx points cache} {
    set jobs {}
    set dirs {}
    foreach point $points {
        if {[dict exists $cache $point]} continue
        foreach arc [alcorn::cell::arcs [dict get $ctx cell] min_pulse_width] {
            foreach level [dict get $arc levels] {
                set name [dict get $arc pin]_$level
                foreach side [alcorn::constraint::pulsechosen $ctx $arc $level] {
                    set dir [alcorn::constraint::pulsedir $ctx $arc $level $side $point]
                    lappend dirs [alcorn::constraint::pulsejob $ctx $arc $level $side $point $dir]
                    lappend jobs [list $point $name $dir]
                }
            }
        }
    }
    alcorn::jobs::run $dirs
    foreach job $jobs {
        lassign $job point name dir
        set value [expr {1e9 * [alcorn::char::entry $dir]}]
        if {![dict exists $cache $point $name] || $value > [dict get $cache $point $name]} {
            dict set cache $point $name $value
        }
    }
    return $cache
}

# The refined slew vector of the cell's pulse widths, and its outcome
proc alcorn::refine::pulse {ctx} {
    variable constraintbound
    set index [lindex [dict get $ctx grids pulse] 0]
    set pulses [dict get [results $ctx pulse] pulse]
    if {[dict size $pulses] == 0} {
        alcorn::fail "[dict get $ctx cell name]: no pulse-width table to refine"
    }
    set cache {}
    dict for {name table} $pulses {
        lassign $table slews row
        foreach x $slews value $row {
            dict set cache [format %.6g $x] $name $value
        }
    }
    set tables [dict keys $pulses]
    set vector [runline $tables $index [list alcorn::refine::pulsesim $ctx] $constraintbound pulse $cache outcome]
    return [list [list $vector] $outcome]
}

# DELAY GRID
# The clock decks give every table of the clock arcs at one slew and a
# list of loads; the clear decks run in the states that char chose.
proc alcorn::refine::delaysim {ctx chosen index1 index2 points cache} {
    set cell [dict get $ctx cell]
    set outputs [dict get $cell outputs]
    set byslew {}
    foreach point $points {
        if {![dict exists $cache $point]} {
            dict lappend byslew [lindex $point 0] [lindex $point 1]
        }
    }
    set base [file join [dict get $ctx dir] refine delay]
    set dirs {}
    set plan {}
    dict for {slew loads} $byslew {
        set loads [lsort -real -unique $loads]
        set tag [string map {. p} s${slew}_[format %08x [zlib crc32 $loads]]]
        set farads [lmap load $loads {expr {$load * 1e-12}}]
        set clocks {}
        set clears {}
        foreach output $outputs {
            lassign [alcorn::char::clockdeck $ctx [expr {$slew * 1e-9}] $farads $output] text
            set dir [alcorn::char::batch [file join $base $tag clock $output] $text]
            lappend dirs $dir
            lappend clocks $output $dir
            foreach side [dict get $chosen $output] {
                lassign [alcorn::char::cleardeck $ctx $side [expr {$slew * 1e-9}] $farads $output] text
                set clear [alcorn::char::batch [file join $base $tag $output [alcorn::char::sidename $side]] $text]
                lappend dirs $clear
                lappend clears [list $output $side] $clear
            }
        }
        lappend plan [list $slew $loads $clocks $clears]
    }
    alcorn::jobs::run $dirs
    foreach item $plan {
        lassign $item slew loads clocks clears
        set j 0
        foreach load $loads {
            set point [key $slew $load]
            foreach {output dir} $clocks {
                set figures [alcorn::char::figures $dir]
                foreach name [list d_${output}_rise d_${output}_fall t_${output}_rise t_${output}_fall] {
                    dict set cache $point clock_$name [expr {1e9 * [alcorn::char::figure $figures ${name}_$j $dir]}]
                }
            }
            foreach {pin edge} [alcorn::char::cleared $cell] {
                foreach kind {d t} {
                    set worst {}
                    foreach {key clear} $clears {
                        lassign $key output side
                        if {$output ne $pin} continue
                        set value [expr {1e9 * [alcorn::char::figure [alcorn::char::figures $clear] ${kind}_${pin}_${edge}_$j $clear]}]
                        if {$worst eq {} || $value > $worst} {
                            set worst $value
                        }
                    }
                    dict set cache $point clear_${kind}_${pin}_$edge $worst
                }
            }
            incr j
        }
    }
    return $cache
}

proc alcorn::refine::delay {ctx} {
    variable delaybound
    set cell [dict get $ctx cell]
    lassign [dict get $cell outputs] q qn
    set chosen [alcorn::char::slowest $ctx]
    set tables {}
    foreach name [list d_${q}_rise d_${q}_fall d_${qn}_rise d_${qn}_fall t_${q}_rise t_${q}_fall t_${qn}_rise t_${qn}_fall] {
        lappend tables clock_$name
    }
    foreach {pin edge} [list $q fall $qn rise] {
        lappend tables clear_d_${pin}_$edge clear_t_${pin}_$edge
    }
    lassign [dict get $ctx grids delay] index1 index2

    # the characterised grid seeds the cache
    set result [results $ctx delay]
    set cache {}
    foreach table $tables {
        regexp {^(clock|clear)_(.*)$} $table -> group name
        foreach x $index1 row [dict get $result $group $name] {
            foreach y $index2 value $row {
                dict set cache [key $x $y] $table $value
            }
        }
    }
    return [run $tables $index1 $index2 [list alcorn::refine::delaysim $ctx $chosen] $delaybound delay $cache]
}

# CONSTRAINT GRIDS
# Each probe is an entry whose prediction is the current table, so
# nearly every one takes the secant.
proc alcorn::refine::constraintsim {ctx name table index1 index2 points cache} {
    set predict [list $index1 $index2 [grid $cache $name $index1 $index2]]
    set missing [lmap point $points {expr {[dict exists $cache $point] ? [continue] : $point}}]
    set base [file join [dict get $ctx dir] refine $name]
    set values [alcorn::constraint::solve $ctx $table $base $missing \
        [list apply {{predict x y} {alcorn::interp::bilinear {*}$predict $x $y}} $predict] 0]
    foreach point $missing {
        dict set cache $point $name [dict get $values $point]
    }
    return $cache
}

# The refined pair of a constraint table, and its outcome
proc alcorn::refine::constraint {ctx name} {
    variable constraintbound
    set table [dict get [alcorn::constraint::tables [dict get $ctx cell]] $name]
    lassign [dict get $ctx grids $name] index1 index2
    set cache {}
    foreach x $index1 row [dict get [results $ctx $name] constraint $name] {
        foreach y $index2 value $row {
            dict set cache [key $x $y] $name $value
        }
    }
    set simulate [list alcorn::refine::constraintsim $ctx $name $table]
    set pair [run [list $name] $index1 $index2 $simulate $constraintbound $name $cache outcome]
    return [list $pair $outcome]
}

# Result tables of the characterisation at this corner, with TABLE on
# the grid that the refinement starts from
proc alcorn::refine::results {ctx table} {
    set path [file join [dict get $ctx dir] tables.tcl]
    if {![file exists $path]} {
        alcorn::fail "$path: characterise the corner before refining its grid"
    }
    set result [alcorn::readfile $path]
    if {![alcorn::char::samegrid [list [dict get $result grids $table]] [list [dict get $ctx grids $table]]]} {
        alcorn::fail "$path: $table was made on other index vectors than config/grids.tcl holds"
    }
    return $result
}

# REFINE STEP
# Writes config/grids.tcl: the delay pair under the cell, for its process
# family, and each constraint pair and the pulse-width slews under
# CELL/CORNER with the run.
proc alcorn::cmd::refine {args} {
    if {[llength $args] < 2} {
        alcorn::usage
    }
    set args [lassign $args cellname corner]
    set options [alcorn::options $args {tables {delay setup_rise setup_fall hold_rise hold_fall recovery_rise removal_rise} jobs 0 hosts {}}]
    alcorn::jobs::hosts [dict get $options hosts]
    if {[dict get $options jobs] > 0} {
        set ::env(ALCORN_JOBS) [dict get $options jobs]
    }
    set names [dict get $options tables]
    set ctx [alcorn::char::context $cellname $corner]
    set bound [expr {1000 * [dict get $alcorn::refine::constraintbound absolute]}]
    foreach name $names {
        # read again before each change, because refinements of other
        # cells may run beside this one and write the same file
        if {$name eq "delay"} {
            set pair [alcorn::refine::delay $ctx]
            set grids [alcorn::config grids]
            dict set grids $cellname delay $pair
            set note {}
        } else {
            if {$name eq "pulse" && [alcorn::cell::arcs [dict get $ctx cell] min_pulse_width] eq {}} {
                puts "refine $cellname $corner: pulse: the cell has no pulse-width table"
                continue
            }
            if {$name eq "pulse"} {
                lassign [alcorn::refine::pulse $ctx] pair outcome
                lassign [dict get $outcome worst] table slew direct interpolated
                set at "$table at [format %.6g $slew] ns"
            } else {
                lassign [alcorn::refine::constraint $ctx $name] pair outcome
                lassign [dict get $outcome worst] table x y direct interpolated
                set at "[format %.6g $x] [format %.6g $y] ns"
            }
            set key $cellname/$corner
            set rounds [dict get $outcome rounds]
            set grown [expr {$rounds == 0 ? "kept as started" : $rounds == 1 ? "grown once" : "grown $rounds times"}]
            set note [format "%s: %s against %.1f ps, worst probe %.1f ps at %s" $name $grown $bound \
                [expr {1000 * abs($direct - $interpolated)}] $at]
            if {[llength [dict get $outcome misses]] > 0} {
                append note ", unmet at [llength [dict get $outcome misses]] probes"
            }
            set grids [alcorn::config grids]
            dict set grids $key $name $pair
            set runs [expr {[dict exists $grids $key run] ? [dict get $grids $key run] : {}}]
            set runs [lmap line $runs {expr {[string match "$name: *" $line] ? [continue] : $line}}]
            lappend runs "$note (bin/alcorn refine $cellname $corner, [clock format [clock seconds] -format %Y-%m-%d -gmt 1])"
            dict set grids $key run $runs
        }
        puts "refine $cellname $corner: $name [join [lmap index $pair {llength $index}] { by }] $note"
        # written after every table, so a stopped run keeps what it found
        alcorn::refine::keep $grids
    }
}

proc alcorn::refine::keep {grids} {
    set lines [list "# Written by 'bin/alcorn refine'; index vectors in ns and pF. Delay and" \
        "# slew vectors are kept per cell for the process family, constraint" \
        "# vectors per cell and corner with the run that made them."]
    # in the order of the keys, so that a change shows as itself
    foreach key [lsort [dict keys $grids]] {
        set tables [dict get $grids $key]
        lappend lines "set $key \{"
        dict for {name pair} $tables {
            # the passive power slews are the kit's, never refined
            if {$name eq "passive"} continue
            lappend lines "    $name \{"
            foreach item $pair {
                lappend lines "        \{[join $item]\}"
            }
            lappend lines "    \}"
        }
        lappend lines "\}"
    }
    alcorn::writefile [alcorn::path config grids.tcl] "[join $lines \n]\n"
}
