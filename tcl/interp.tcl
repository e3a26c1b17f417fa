namespace eval alcorn::interp {}

# Same scheme as OpenSTA's two-axis table model: a point outside the grid
# uses the end interval of each axis without clamping, so it extrapolates
# linearly, and an axis with a single entry is constant.
proc alcorn::interp::bilinear {index1 index2 values x y} {
    CheckTable $index1 $index2 $values
    foreach {name value} [list x $x y $y] {
        if {![string is double -strict $value]} {
            alcorn::fail "table lookup: $name is not a number: '$value'"
        }
    }

    set i [Interval $index1 $x]
    set j [Interval $index2 $y]
    set dx [Fraction $index1 $i $x]
    set dy [Fraction $index2 $j $y]
    set next1 [expr {[llength $index1] > 1 ? $i + 1 : $i}]
    set next2 [expr {[llength $index2] > 1 ? $j + 1 : $j}]

    set v00 [lindex $values $i $j]
    set v10 [lindex $values $next1 $j]
    set v01 [lindex $values $i $next2]
    set v11 [lindex $values $next1 $next2]
    return [expr {(1 - $dx) * (1 - $dy) * $v00 + $dx * (1 - $dy) * $v10
                  + (1 - $dx) * $dy * $v01 + $dx * $dy * $v11}]
}

# Lower entry of the interval used for value, the end interval outside the axis.
proc alcorn::interp::Interval {index value} {
    set last [expr {[llength $index] - 1}]
    if {$last == 0 || $value <= [lindex $index 0]} {
        return 0
    }
    if {$value >= [lindex $index end]} {
        return [expr {$last - 1}]
    }
    set lower 0
    set upper $last
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {$value >= [lindex $index $middle]} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return $lower
}

proc alcorn::interp::Fraction {index interval value} {
    if {[llength $index] == 1} {
        return 0.0
    }
    set start [lindex $index $interval]
    set end [lindex $index $interval+1]
    return [expr {($value - $start) / double($end - $start)}]
}

proc alcorn::interp::CheckTable {index1 index2 values} {
    foreach name {index1 index2} {
        set index [set $name]
        if {[catch {llength $index} size] || $size == 0} {
            alcorn::fail "table: $name is empty or not a list: '$index'"
        }
        set previous {}
        foreach entry $index {
            if {![string is double -strict $entry]} {
                alcorn::fail "table: $name entry is not a number: '$entry'"
            }
            if {$previous ne "" && $entry <= $previous} {
                alcorn::fail "table: $name is not strictly increasing at $entry: '$index'"
            }
            set previous $entry
        }
    }
    if {[catch {llength $values} rows] || $rows != [llength $index1]} {
        alcorn::fail "table: [llength $index1] rows expected for index1, the values have $rows"
    }
    set row 0
    foreach line $values {
        incr row
        if {[catch {llength $line} columns] || $columns != [llength $index2]} {
            alcorn::fail "table: row $row has $columns values, [llength $index2] expected for index2"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                alcorn::fail "table: row $row holds a value that is not a number: '$value'"
            }
        }
    }
}

# GRID REFINEMENT
# Every grid cell is probed at its centre and at its four edge midpoints.
# A midpoint on an edge along axis 1 (or 2) that misses adds that edge's
# midpoint to index1 (or index2), and a missing centre adds both. Midpoints
# shared by neighbouring cells are probed once.
proc alcorn::interp::refine {index1 index2 values probe bound} {
    CheckTable $index1 $index2 $values
    if {[llength $index1] < 2 || [llength $index2] < 2} {
        alcorn::fail "table refinement: each axis needs at least two entries"
    }
    foreach name {relative absolute} {
        if {[catch {dict exists $bound $name} exists] || !$exists} {
            alcorn::fail "table refinement: bound lacks $name: '$bound'"
        }
        set limit [dict get $bound $name]
        if {![string is double -strict $limit] || $limit < 0} {
            alcorn::fail "table refinement: bound $name must be a number of at least 0, not '$limit'"
        }
    }
    set relative [dict get $bound relative]
    set absolute [dict get $bound absolute]

    set probed {}
    set misses {}
    set worst {}
    set worstMiss -1.0
    set added1 {}
    set added2 {}

    for {set i 0} {$i < [llength $index1] - 1} {incr i} {
        set x0 [lindex $index1 $i]
        set x1 [lindex $index1 $i+1]
        set xm [expr {($x0 + $x1) / 2.0}]
        for {set j 0} {$j < [llength $index2] - 1} {incr j} {
            set y0 [lindex $index2 $j]
            set y1 [lindex $index2 $j+1]
            set ym [expr {($y0 + $y1) / 2.0}]

            # An edge midpoint shows which axis bends; a centre that misses
            # while all four edges hold adds the midpoints of both axes.
            set missed {}
            foreach {x y role} [list $xm $ym centre $xm $y0 along1 $xm $y1 along1 $x0 $ym along2 $x1 $ym along2] {
                set point [list $x $y]
                if {![dict exists $probed $point]} {
                    set direct [{*}$probe $x $y]
                    if {![string is double -strict $direct]} {
                        alcorn::fail "table refinement: probe at $x $y returned '$direct', not a number"
                    }
                    set interpolated [bilinear $index1 $index2 $values $x $y]
                    set miss [expr {abs($direct - $interpolated)}]
                    set allowed [expr {max($relative * abs($direct), $absolute)}]
                    if {$miss > $worstMiss} {
                        set worstMiss $miss
                        set worst [list $x $y $direct $interpolated]
                    }
                    set outside [expr {$miss > $allowed}]
                    dict set probed $point $outside
                    if {$outside} {
                        lappend misses [list $x $y $direct $interpolated]
                    }
                }
                if {[dict get $probed $point]} {
                    dict set missed $role 1
                }
            }
            if {[dict exists $missed along1]} {
                lappend added1 $xm
            }
            if {[dict exists $missed along2]} {
                lappend added2 $ym
            }
            if {[dict exists $missed centre] && ![dict exists $missed along1] && ![dict exists $missed along2]} {
                lappend added1 $xm
                lappend added2 $ym
            }
        }
    }

    return [dict create \
        index1 [lsort -real -unique [concat $index1 $added1]] \
        index2 [lsort -real -unique [concat $index2 $added2]] \
        misses $misses \
        worst $worst]
}
