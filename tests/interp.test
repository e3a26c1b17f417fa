source [file join [file dirname [info script]] helpers.tcl]

# TABLE WITH ALL CORNERS DIFFERENT
#            y=10  y=20  y=50
#   x=1        1     3     4
#   x=2        2     7     5
#   x=4        6     8    15
set index1 {1 2 4}
set index2 {10 20 50}
set values {{1 3 4} {2 7 5} {6 8 15}}

proc lookup {x y} {
    alcorn::interp::bilinear $::index1 $::index2 $::values $x $y
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-12 * max(1.0, abs($expected)) ? "ok" : "got $value, expected $expected"}
}

# BILINEAR
test bilinear-first-cell {inside the first cell} -body {
    # dx = 0.5, dy = 0.5: (1 + 2 + 3 + 7) / 4
    near [lookup 1.5 15] 3.25
} -result ok

test bilinear-off-grid {off the grid in both axes, unequal fractions} -body {
    # dx = (1.3 - 1) / 1 = 0.3, dy = (12 - 10) / 10 = 0.2
    # 0.7 * 0.8 * 1 + 0.3 * 0.8 * 2 + 0.7 * 0.2 * 3 + 0.3 * 0.2 * 7 = 0.56 + 0.48 + 0.42 + 0.42
    near [lookup 1.3 12] 1.88
} -result ok

test bilinear-last-intervals {in the last interval of both axes} -body {
    # dx = (3.5 - 2) / 2 = 0.75, dy = (26 - 20) / 30 = 0.2
    # 0.25 * 0.8 * 7 + 0.75 * 0.8 * 8 + 0.25 * 0.2 * 5 + 0.75 * 0.2 * 15 = 1.4 + 4.8 + 0.25 + 2.25
    near [lookup 3.5 26] 8.7
} -result ok

test bilinear-last-interval-x {last interval of axis 1, first of axis 2} -body {
    # dx = 0.5, dy = 0.5: (2 + 6 + 7 + 8) / 4
    near [lookup 3 15] 5.75
} -result ok

test bilinear-on-grid {grid points are returned exactly} -body {
    list [lookup 1 10] [lookup 2 20] [lookup 4 50] [lookup 2 50] [lookup 4 10]
} -result {1.0 7.0 15.0 5.0 6.0}

test bilinear-below-x {extrapolated below the first entry of axis 1} -body {
    # dx = -1 on the line y = 10: 2 * 1 - 1 * 2
    near [lookup 0 10] 0
} -result ok

test bilinear-above-x {extrapolated above the last entry of axis 1} -body {
    # dx = 1.5 on the line y = 50: -0.5 * 5 + 1.5 * 15
    near [lookup 5 50] 20
} -result ok

test bilinear-below-y {extrapolated below the first entry of axis 2} -body {
    # dy = -0.5 on the line x = 1: 1.5 * 1 - 0.5 * 3
    near [lookup 1 5] 0
} -result ok

test bilinear-above-y {extrapolated above the last entry of axis 2} -body {
    # dy = 2 on the line x = 4: -1 * 8 + 2 * 15
    near [lookup 4 80] 22
} -result ok

test bilinear-outside-both {extrapolated beyond a corner} -body {
    # dx = -1, dy = -0.5: 2 * 1.5 * 1 - 1 * 1.5 * 2 + 2 * -0.5 * 3 + -1 * -0.5 * 7
    near [lookup 0 5] 0.5
} -result ok

test bilinear-single-entry {an axis with one entry is constant} -body {
    # dy = 0.5 between 1 and 3, whatever x is
    alcorn::interp::bilinear {1} {10 20 50} {{1 3 4}} 7 15
} -result 2.0

test bilinear-not-increasing {index must be strictly increasing} -body {
    flowerror {alcorn::interp::bilinear {1 2 2} $index2 $values 1 10}
} -result {table: index1 is not strictly increasing at 2: '1 2 2'}

test bilinear-ragged {a short row} -body {
    flowerror {alcorn::interp::bilinear $index1 $index2 {{1 3 4} {2 7} {6 8 15}} 1 10}
} -result {table: row 2 has 2 values, 3 expected for index2}

test bilinear-rows {a missing row} -body {
    flowerror {alcorn::interp::bilinear $index1 $index2 {{1 3 4} {2 7 5}} 1 10}
} -result {table: 3 rows expected for index1, the values have 2}

test bilinear-garbled {a value that is not a number} -body {
    flowerror {alcorn::interp::bilinear $index1 $index2 {{1 3 4} {2 7x 5} {6 8 15}} 1 10}
} -result {table: row 2 holds a value that is not a number: '7x'}

test bilinear-bad-point {a point that is not a number} -body {
    flowerror {alcorn::interp::bilinear $index1 $index2 $values 1 {}}
} -result {table lookup: y is not a number: ''}

# REFINEMENT
# A unit square with the plane x + y at its corners. The probes add a bump
# on top of the plane where a test wants a miss.
set square {{0 1} {0 1} {{0 1} {1 2}}}
set probes {}

proc bumped {bumps x y} {
    lappend ::probes [list $x $y]
    set value [expr {$x + $y}]
    if {[dict exists $bumps [list $x $y]]} {
        set value [expr {$value + [dict get $bumps [list $x $y]]}]
    }
    return $value
}

# Bump 0.8 x (1 - x)(1 - y): 0.2 at the lower edge midpoint, 0.1 at the
# centre, nothing on the other edges.
proc ridge {x y} {
    expr {$x + $y + 0.8 * $x * (1 - $x) * (1 - $y)}
}

test refine-edge {an edge midpoint misses while the centre does not} -body {
    alcorn::interp::refine {*}$square ridge {relative 0 absolute 0.15}
} -result {index1 {0 0.5 1} index2 {0 1} misses {{0.5 0 0.7 0.5}} worst {0.5 0 0.7 0.5}}

test refine-centre {a centre miss adds both midpoints} -body {
    alcorn::interp::refine {*}$square {bumped {{0.5 0.5} 0.3}} {relative 0 absolute 0.1}
} -result {index1 {0 0.5 1} index2 {0 0.5 1} misses {{0.5 0.5 1.3 1.0}} worst {0.5 0.5 1.3 1.0}}

test refine-worst-later {the larger miss probed second is the worst} -body {
    set result [alcorn::interp::refine {*}$square {bumped {{0.5 0} 0.3 {0 0.5} 0.5}} {relative 0 absolute 0.1}]
    dict get $result worst
} -result {0 0.5 1.0 0.5}

test refine-worst-earlier {the larger miss probed first is the worst} -body {
    set result [alcorn::interp::refine {*}$square {bumped {{0.5 0} 0.5 {0 0.5} 0.3}} {relative 0 absolute 0.1}]
    list [dict get $result worst] [dict get $result misses] [dict get $result index1] [dict get $result index2]
} -result {{0.5 0 1.0 0.5} {{0.5 0 1.0 0.5} {0 0.5 0.8 0.5}} {0 0.5 1} {0 0.5 1}}

test refine-relative-bound {a miss just inside and just outside 5 % of the value} -body {
    # The lower edge midpoint is 0.5 on the plane. With a bump b the direct
    # value is 0.5 + b and the allowed miss 0.05 (0.5 + b).
    lmap bump {0.0263 0.0264} {
        llength [dict get [alcorn::interp::refine {*}$square [list bumped [list {0.5 0} $bump]] {relative 0.05 absolute 0}] misses]
    }
} -result {0 1}

test refine-absolute-bound {a miss just inside and just outside the absolute bound} -body {
    lmap bump {0.0999 0.1001} {
        llength [dict get [alcorn::interp::refine {*}$square [list bumped [list {0.5 0} $bump]] {relative 0.01 absolute 0.1}] misses]
    }
} -result {0 1}

test refine-clean {a plane needs no refinement} -body {
    alcorn::interp::refine {*}$square {bumped {}} {relative 0.025 absolute 1e-12}
} -result {index1 {0 1} index2 {0 1} misses {} worst {0.5 0.5 1.0 1.0}}

test refine-shared {midpoints shared by neighbouring cells are probed once} -body {
    set probes {}
    alcorn::interp::refine $index1 $index2 $values {bumped {}} {relative 1 absolute 100}
    list [llength $probes] [llength [lsort -unique $probes]]
} -result {16 16}

test refine-probe-garbled {a probe answer that is not a number} -body {
    flowerror {alcorn::interp::refine {*}$square {apply {{x y} {return n/a}}} {relative 0 absolute 1}}
} -result {table refinement: probe at 0.5 0.5 returned 'n/a', not a number}

test refine-probe-raises {an error inside a probe propagates} -body {
    flowerror {alcorn::interp::refine {*}$square {apply {{x y} {alcorn::fail "probe.sp line 3: ngspice error: 'x'"}}} {relative 0 absolute 1}}
} -result {probe.sp line 3: ngspice error: 'x'}

test refine-bound-missing {the bound needs both parts} -body {
    flowerror {alcorn::interp::refine {*}$square ridge {relative 0.025}}
} -result {table refinement: bound lacks absolute: 'relative 0.025'}

test refine-one-entry {refinement needs intervals on both axes} -body {
    flowerror {alcorn::interp::refine {1} {0 1} {{0 1}} ridge {relative 0 absolute 1}}
} -result {table refinement: each axis needs at least two entries}

cleanupTests
