source [file join [file dirname [info script]] helpers.tcl]
set globals [info globals]

# SIMULATOR STAND-IN
# Fills every point that the cache lacks from one function per table and
# keeps a list of the points it was asked for.
set simulated {}

proc analytic {functions index1 index2 points cache} {
    foreach point $points {
        if {[dict exists $cache $point]} continue
        lappend ::simulated $point
        lassign $point x y
        dict for {table function} $functions {
            dict set cache $point $table [{*}$function $x $y]
        }
    }
    return $cache
}

# Leaves one point out, as a simulator that lost a run would
proc forgetful {lost functions index1 index2 points cache} {
    set points [lmap point $points {expr {$point eq $lost ? [continue] : $point}}]
    return [analytic $functions $index1 $index2 $points $cache]
}

# TABLES
# Bilinear terms are interpolated exactly, so only the bumps can miss.
#            y=10  y=20  y=50
#   x=1      1.8   2.1   3.0
#   x=2      2.4   2.8   4.0
#   x=4      3.6   4.2   6.0
proc plane {x y} {
    expr {1 + 0.5 * $x + 0.02 * $y + 0.01 * $x * $y}
}

# Bump in the last cell, quadratic in x and linear in y above y = 20. It
# adds 0.2 at the upper edge midpoint (3, 50) and 0.1 at the centre (3, 35).
proc ridge {x y} {
    expr {[plane $x $y] + 0.2 * max(0.0, ($x - 2) * (4 - $x)) * max(0.0, $y - 20) / 30.0}
}

# The same bump turned onto axis 2: 0.2 at the edge midpoint (4, 35) and
# 0.1 at the centre (3, 35).
proc swell {x y} {
    expr {[plane $x $y] + 0.2 * max(0.0, ($y - 20) * (50 - $y)) / 225.0 * max(0.0, $x - 2) / 2.0}
}

# Unit square with corners 1, 3, 4 and 7 and an arch 0.8 x (1 - x). On an
# interval of length h every axis-1 edge midpoint and every centre misses
# by 0.2 h^2, which is 0.2, 0.05 and 0.0125 in the three rounds and
# 0.003125 after them. The arch bends along axis 1 only, so the edges
# point there and axis 2 keeps its two entries.
proc arch {x y} {
    expr {1 + 2 * $x + 3 * $y + $x * $y + 0.8 * $x * (1 - $x)}
}

proc square {x y} {
    expr {1 + 2 * $x + 3 * $y + $x * $y}
}

set wide {relative 0 absolute 0.15}

# POINTS AND KEYS
test gridpoints-1 {grid points, centres and edge midpoints of a 3 by 3 grid} -body {
    # 9 grid points, 4 centres, 6 midpoints on axis-1 edges, 6 on axis-2 edges
    set points [alcorn::refine::points {1 2 4} {10 20 50}]
    list [llength $points] [llength [lsort -unique $points]] \
        [lmap point {{3 50} {4 35} {1.5 15} {3 35} {4 50}} {expr {$point in $points}}]
} -result {25 25 {1 1 1 1 1}}

test gridpoints-2 {keys are six significant digits without trailing zeros} -body {
    list [alcorn::refine::key 2.0 35.0] [alcorn::refine::key 0.0186000001 1e-3] [alcorn::refine::key 0.05757 0.2526]
} -result {{2 35} {0.0186 0.001} {0.05757 0.2526}}

test gridmerge-1 {added values join the index once, in order} -body {
    alcorn::refine::merge {0.0186 0.0966} {0.0576 0.0186000001 0.0966}
} -result {0.0186 0.0576 0.0966}

test gridlookup-1 {a point the cache lacks names the table and the point} -body {
    flowerror {alcorn::refine::lookup {{1 10} {ridge 1.8}} ridge 3 50.0}
} -result {refinement: no direct value of ridge at 3 50}

# ROUNDS
test gridrun-1 {an edge midpoint in the last interval misses, its centre does not} -setup {
    set simulated {}
} -body {
    # (3, 50) misses by 0.2 and adds 3 to axis 1; (3, 35) misses by 0.1
    alcorn::refine::run ridge {1 2 4} {10 20 50} {analytic {ridge ridge}} $wide edge {}
} -output "refine edge: round 1, 1 misses, now 4 by 3\n" -result {{1 2 3 4} {10 20 50}}

test gridrun-2 {every point is simulated once over the rounds} -setup {
    set simulated {}
} -body {
    # 25 points in the first round and 10 new ones on the 4 by 3 grid
    alcorn::refine::run ridge {1 2 4} {10 20 50} {analytic {ridge ridge}} $wide edge {}
    list [llength $simulated] [llength [lsort -unique $simulated]]
} -output "refine edge: round 1, 1 misses, now 4 by 3\n" -result {35 35}

test gridrun-3 {tables that share the grid add to both axes} -body {
    # ridge adds 3 to axis 1, swell adds 35 to axis 2
    alcorn::refine::run {ridge swell} {1 2 4} {10 20 50} {analytic {ridge ridge swell swell}} $wide both {}
} -output "refine both: round 1, 2 misses, now 4 by 4\n" -result {{1 2 3 4} {10 20 35 50}}

test gridrun-4 {a smooth table keeps its grid} -body {
    alcorn::refine::run plane {1 2 4} {10 20 50} {analytic {plane plane}} {relative 0 absolute 1e-9} flat {}
} -output "" -result {{1 2 4} {10 20 50}}

test gridrun-5 {a table that needs exactly three rounds passes} -body {
    # misses 0.2, 0.05 and 0.0125 lie above 0.004, then 0.003125 does not
    alcorn::refine::run {square arch} {0 1} {0 1} {analytic {square square arch arch}} {relative 0 absolute 0.004} arch {}
} -output [join {
    "refine arch: round 1, 3 misses, now 3 by 2"
    "refine arch: round 2, 6 misses, now 5 by 2"
    "refine arch: round 3, 12 misses, now 9 by 2"
} \n]\n -result {{0 0.125 0.25 0.375 0.5 0.625 0.75 0.875 1} {0 1}}

test gridrun-6 {a table that needs a fourth round fails and names it} -body {
    # 0.003125 still lies above 0.003: 8 x 2 edge midpoints and 8 centres.
    # First shown: centre (1/16, 1/2), direct 2.65625 + 0.046875 and table
    # (2.5 + 2.9) / 2 = 2.7.
    flowerror {
        alcorn::refine::run {square arch} {0 1} {0 1} {analytic {square square arch arch}} {relative 0 absolute 0.003} arch {}
    }
} -output [join {
    "refine arch: round 1, 3 misses, now 3 by 2"
    "refine arch: round 2, 6 misses, now 5 by 2"
    "refine arch: round 3, 12 misses, now 9 by 2"
} \n]\n -match glob -result "arch: 24 points still miss after 3 rounds:\narch at 0.0625 0.5: direct 2.7031, table 2.7000\narch at 0.0625 0: *"

test gridrun-7 {a point the simulator did not fill fails} -body {
    flowerror {
        alcorn::refine::run ridge {1 2 4} {10 20 50} {forgetful {3 50} {ridge ridge}} $wide edge {}
    }
} -result {refinement: no direct value of ridge at 3 50}

test gridrun-8 {values already in the cache are not simulated again} -setup {
    set simulated {}
} -body {
    set cache {}
    foreach x {1 2 4} {
        foreach y {10 20 50} {
            dict set cache [alcorn::refine::key $x $y] ridge [ridge $x $y]
        }
    }
    alcorn::refine::run ridge {1 2 4} {10 20 50} {analytic {ridge ridge}} $wide edge $cache
    list [llength $simulated] [expr {{1 10} in $simulated || {4 50} in $simulated}]
} -output "refine edge: round 1, 1 misses, now 4 by 3\n" -result {26 0}

# The worst probe over tables, in both orders of the tables. The ridge
# misses by 0.2 at (3, 50), so 3 joins axis 1, and then by 0.05 at
# (2.5, 50); the plane misses nowhere.
test worst-1 {the worst probe names the table that misses most, in either order} -body {
    lmap tables {{ridge plane} {plane ridge}} {
        alcorn::refine::run $tables {1 2 4} {10 20 50} {analytic {ridge ridge plane plane}} $wide worst {} summary
        lassign [dict get $summary worst] table x y direct interpolated
        list $table $x $y [format %.3f [expr {$direct - $interpolated}]] [dict get $summary rounds]
    }
} -result {{ridge 2.5 50 0.050 1} {ridge 2.5 50 0.050 1}}

# PULSE-WIDTH SLEWS
# A straight line in ns with a bump of HEIGHT on the last interval of
# {0 1 2 4}, largest at its midpoint 3
proc bump {height x} {
    expr {0.2 + 0.05 * $x + $height * max(0.0, ($x - 2) * (4 - $x))}
}
set pulsebound {relative 0 absolute 0.0035}

test line-1 {a midpoint of the last interval just past the bound is added} -body {
    set index {0 1 2 4}
    set result [alcorn::refine::line $index [lmap x $index {bump 0.0036 $x}] {bump 0.0036} $pulsebound]
    list [dict get $result added] [lmap value [lindex [dict get $result misses] 0] {format %.4f $value}]
} -result {3.0 {3.0000 0.3536 0.3500}}

test line-2 {a midpoint just inside the bound is not} -body {
    set index {0 1 2 4}
    dict get [alcorn::refine::line $index [lmap x $index {bump 0.0034 $x}] {bump 0.0034} $pulsebound] added
} -result {}

# two bumps of unequal height, each order of the intervals
proc twobumps {first last x} {
    expr {0.2 + $first * max(0.0, $x * (1 - $x)) + $last * max(0.0, ($x - 2) * (4 - $x))}
}
test line-3 {the worst probe is the larger miss in either order} -body {
    lmap heights {{0.008 0.002} {0.002 0.008}} {
        set index {0 1 2 4}
        set result [alcorn::refine::line $index [lmap x $index {twobumps {*}$heights $x}] [list twobumps {*}$heights] $pulsebound]
        list [lindex [dict get $result worst] 0] [dict get $result added]
    }
} -result {{0.5 {}} {3.0 3.0}}

test line-4 {garbled slews, values, probes and bounds fail} -body {
    list [flowerror {alcorn::refine::line {0 1} {0.2 x} {bump 0} $pulsebound}] \
        [flowerror {alcorn::refine::line {0 2 1} {0.2 0.3 0.25} {bump 0} $pulsebound}] \
        [flowerror {alcorn::refine::line {0 1} {0.2} {bump 0} $pulsebound}] \
        [flowerror {alcorn::refine::line {0 1} {0.2 0.25} {apply {x {return no}}} $pulsebound}] \
        [flowerror {alcorn::refine::line {0 1} {0.2 0.25} {bump 0} {relative 0}}]
} -result {{line refinement: '1' and 'x' are not a slew and a value} {line refinement: slews '0 2 1' do not increase} {line refinement: 2 slews and 1 values, where at least two of each are needed} {line refinement: probe at 0.5 returned 'no', not a number} {line refinement: bound absolute must be a number of at least 0, in 'relative 0'}}

# Stand-in simulator of the pulse tables by slew
proc linesim {functions points cache} {
    foreach point $points {
        if {[dict exists $cache $point]} continue
        lappend ::simulated $point
        dict for {table function} $functions {
            dict set cache $point $table [{*}$function $point]
        }
    }
    return $cache
}

test runline-1 {rounds add midpoints until the line holds, each slew simulated once} -setup {
    set simulated {}
} -body {
    set vector [alcorn::refine::runline {high low} {0 1 2 4} {linesim {high {bump 0.02} low {bump 0}}} $pulsebound pulse {} outcome]
    list $vector [dict get $outcome rounds] [llength $simulated] [llength [lsort -unique $simulated]]
} -output "refine pulse: round 1, 1 misses, now 5 slews\nrefine pulse: round 2, 2 misses, now 7 slews\n" -result {{0 1 2 2.5 3 3.5 4} 2 13 13}

test runline-2 {a vector still unmet after three rounds is returned with its misses} -body {
    set vector [alcorn::refine::runline high {0 1 2 4} {linesim {high {bump 1.0}}} $pulsebound pulse {} outcome]
    list [llength $vector] [dict get $outcome rounds] [llength [dict get $outcome misses]] [lindex [dict get $outcome worst] 0]
} -output "refine pulse: round 1, 1 misses, now 5 slews\nrefine pulse: round 2, 2 misses, now 7 slews\nrefine pulse: round 3, 4 misses, now 11 slews\n" -result {11 3 8 high}

test runline-3 {a slew the simulator did not fill fails} -body {
    flowerror {alcorn::refine::runline high {0 1 2 4} {apply {{points cache} {return {}}}} $pulsebound pulse {} outcome}
} -result {refinement: no direct value of high at 0}

# sg13g2_lgcp_1 without its CLK pulse widths stands for a cell that has none
test refinestep-1 {a cell without pulse widths has no slews to refine, and the kept vectors stay as they were} -setup {
    set saved $alcorn::root
    set alcorn::root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-refinestep-[pid]]
    file mkdir $alcorn::root
    file link -symbolic [file join $alcorn::root decks] [file join $saved decks]
    foreach folder {config cells} {
        file copy [file join $saved $folder] [file join $alcorn::root $folder]
    }
    set description [file join $alcorn::root cells sg13g2_lgcp_1.tcl]
    alcorn::writefile $description [regsub -line {^.*min_pulse_width.*\n} [alcorn::readfile $description] {}]
    alcorn::writefile [file join $alcorn::root build extract rc sg13g2_lgcp_1.spice] ""
    alcorn::writefile [file join $alcorn::root build check sg13g2_lgcp_1.txt] "sg13g2_lgcp_1: pass\n"
    set before [alcorn::readfile [file join $alcorn::root config grids.tcl]]
} -body {
    alcorn::cmd::refine sg13g2_lgcp_1 typ_1p50V_25C --tables pulse
    expr {[alcorn::readfile [file join $alcorn::root config grids.tcl]] eq $before}
} -cleanup {
    file delete -force $alcorn::root
    set alcorn::root $saved
    unset saved before description
} -output "refine sg13g2_lgcp_1 typ_1p50V_25C: pulse: the cell has no pulse-width table\n" -result 1

# CLEANUP
foreach name {analytic forgetful plane ridge swell arch square bump twobumps linesim} {
    rename $name {}
}
apply {{keep} {
    foreach name [info globals] {
        if {$name ni $keep} {
            unset ::$name
        }
    }
}} $globals
test keep-2 {the keys are written in their order, whatever the order they come in} -setup {
    set saved $alcorn::root
    set alcorn::root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-keep-[pid]]
    file mkdir [file join $alcorn::root config]
} -body {
    set result {}
    foreach grids {
        {cellx/typ_1p50V_25C {pulse {{1 2}}} cellx {delay {{1 2} {3 4}}} cellw/slow_1p08V_125C {pulse {{1 3}}}}
        {cellw/slow_1p08V_125C {pulse {{1 3}}} cellx {delay {{1 2} {3 4}}} cellx/typ_1p50V_25C {pulse {{1 2}}}}
    } {
        alcorn::refine::keep $grids
        lappend result [regexp -all -inline -line {^set \S+} [alcorn::readfile [file join $alcorn::root config grids.tcl]]]
    }
    set result
} -cleanup {
    file delete -force $alcorn::root
    set alcorn::root $saved
    unset saved
} -result {{{set cellw/slow_1p08V_125C} {set cellx} {set cellx/typ_1p50V_25C}} {{set cellw/slow_1p08V_125C} {set cellx} {set cellx/typ_1p50V_25C}}}

test keep-1 {kept vectors are written back by cell and corner with the run, the passive slews never} -setup {
    set saved $alcorn::root
    set alcorn::root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-keep-[pid]]
    file mkdir [file join $alcorn::root config]
    alcorn::writefile [file join $alcorn::root config grids.tcl] ""
} -body {
    alcorn::refine::keep {cellx {delay {{1 2 3} {4 5}} passive {{1 2}}} cellx/typ_1p50V_25C {run {{setup_rise: 1 round}} setup_rise {{1 2} {3 4}}}}
    set grids [alcorn::config grids]
    set corner [dict get $grids cellx/typ_1p50V_25C]
    list [lsort [dict keys $grids]] [dict keys [dict get $grids cellx]] [lmap index [dict get $grids cellx delay] {join $index}] \
        [lmap line [dict get $corner run] {set line}] [lmap index [dict get $corner setup_rise] {join $index}]
} -cleanup {
    file delete -force $alcorn::root
    set alcorn::root $saved
    unset saved grids corner
} -result {{cellx cellx/typ_1p50V_25C} delay {{1 2 3} {4 5}} {{setup_rise: 1 round}} {{1 2} {3 4}}}

# UNSEEN PAIRS
# The check draws its pairs inside each interval, a tenth or more away
# from its ends, with its own seed; the refinement probes grid points,
# centres and edge midpoints. On every kept constraint grid the two must
# share no point, or the check's pairs would not be unseen.
test unseen-apart {no pair of the constraint check is a probe of the refinement on any kept grid} -body {
    set shared {}
    dict for {key tables} [alcorn::config grids] {
        if {![string match */* $key]} continue
        set index 0
        dict for {name grid} $tables {
            incr index
            if {$name in {run pulse}} continue
            lassign $grid index1 index2
            set probes [lmap point [alcorn::refine::points $index1 $index2] {alcorn::refine::key {*}$point}]
            foreach pair [alcorn::verify::points $index1 $index2 0 $index] {
                if {[alcorn::refine::key {*}$pair] in $probes} {
                    lappend shared $key $name $pair
                }
            }
        }
    }
    set shared
} -result {}

test unseen-pulse {no slew of the pulse-width check is a probe of the slew refinement on any kept vector} -body {
    set shared {}
    set vectors [list start [alcorn::char::bend 0.0186 2.5074 7]]
    dict for {key tables} [alcorn::config grids] {
        if {[dict exists $tables pulse]} {
            lappend vectors $key [lindex [dict get $tables pulse] 0]
        }
    }
    foreach {key vector} $vectors {
        set probes [lmap x0 [lrange $vector 0 end-1] x1 [lrange $vector 1 end] {format %.6g [expr {($x0 + $x1) / 2.0}]}]
        # the check numbers its tables from one, constraint tables first
        for {set index 1} {$index <= 40} {incr index} {
            foreach point [alcorn::verify::points $vector {0 1} 4 $index] {
                if {[format %.6g [lindex $point 0]] in $probes} {
                    lappend shared $key $index $point
                }
            }
        }
    }
    set shared
} -result {}

test unseen-probe {a pair placed on an edge midpoint would be seen} -body {
    set probes [lmap point [alcorn::refine::points {0.0186 0.5} {0.0186 0.5}] {alcorn::refine::key {*}$point}]
    expr {[alcorn::refine::key 0.2593 0.0186] in $probes}
} -result 1

cleanupTests
