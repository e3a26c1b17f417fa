source [file join [file dirname [info script]] helpers.tcl]
set globals [info globals]

# A probe result with a delay (or none, as {}) at each step -5, 0, +5 ps
proc probed {boundary delays} {
    set probes {}
    foreach step {-5e-12 0 5e-12} delay $delays {
        set figures [dict create settled 1 final 1.5 vmin 0.0 vmax 1.5]
        if {$delay ne {}} {
            dict set figures delay $delay
        } else {
            dict set figures final 0.0
            dict set figures vmax 0.02
        }
        lappend probes [list $step $figures [expr {$delay eq {} ? "fail" : "pass"}]]
    }
    return [dict create boundary $boundary probes $probes]
}

# ENTRIES
test entries-1 {the four corners of a grid, the largest-slew entry last} -body {
    alcorn::settle::entries {{0.0186 0.5 2.5074} {0.0186 1.0 2.5074}}
} -result {{0 0 0.0186 0.0186} {0 2 0.0186 2.5074} {2 0 2.5074 0.0186} {2 2 2.5074 2.5074}}

# MOVES
test move-1 {the largest delay move, in both orders} -body {
    set first [probed -400e-12 {{} 900e-12 850e-12}]
    set second [probed -400e-12 {{} 900.03e-12 850.07e-12}]
    set third [probed -400e-12 {{} 900.07e-12 850.03e-12}]
    lmap other [list $second $third] {
        lassign [alcorn::settle::move $first $other] kind size
        list $kind [format %.3g [expr {$size * 1e12}]]
    }
} -result {{delay 0.07} {delay 0.07}}

test move-2 {an edge in one run only is a move of its own} -body {
    alcorn::settle::move [probed 0 {{} 900e-12 850e-12}] [probed 0 {800e-12 900e-12 850e-12}]
} -result {edge 1}

test move-3 {with no edge at any step the swing is compared} -body {
    set first [probed 0 {{} {} {}}]
    set second [probed 0 {{} {} {}}]
    dict set second probes [lreplace [dict get $second probes] 1 1 [list 0 {settled 1 final 0.0 vmin 0.0 vmax 0.025} fail]]
    lassign [alcorn::settle::move $first $second] kind size
    list $kind [format %.3g $size]
} -result {level 0.005}

test move-4 {runs with different steps fail} -body {
    set first [probed 0 {{} 900e-12 850e-12}]
    set second $first
    dict set second probes [lrange [dict get $second probes] 0 1]
    flowerror {alcorn::settle::move $first $second}
} -result {settle: the two runs have different steps}

test move-5 {a trial without delay or swing fails} -body {
    set first [probed 0 {{} 900e-12 850e-12}]
    set second $first
    dict set second probes [lreplace [dict get $second probes] 0 0 [list -5e-12 {settled 1 final 0.0} fail]]
    flowerror {alcorn::settle::move $first $second}
} -result {settle: a trial without delay lacks vmin}

# SLOPE
test slope-1 {delay per offset between the boundary and a step to the passing side} -body {
    format %.3g [alcorn::settle::slope [probed 0 {{} 900e-12 898.5e-12}]]
} -result 0.3

test slope-2 {no delay at the boundary gives no slope} -body {
    alcorn::settle::slope [probed 0 {{} {} {}}]
} -result {}

# ROWS
# Two entries of one table; the flatter one has the smaller slope.
# With LONG window the moved run is the one of the longer trial window.
proc table {moved {order {}} {long {}}} {
    set steep [probed -300e-12 {{} 900e-12 880e-12}]
    set flat [probed -400e-12 {{} 900e-12 899e-12}]
    set flatmoved [probed -400e-12 [list {} [expr {900e-12 + $moved}] 899e-12]]
    lassign $alcorn::settle::quiets short quiet
    if {$long eq {}} {
        set long $quiet
    }
    set entries [dict create {0 0 0.0186 0.0186} [dict create $short $steep $long $steep] \
        {1 1 2.5074 2.5074} [dict create $short $flat $long $flatmoved]]
    if {$order eq "reversed"} {
        set entries [dict create {0 0 0.0186 0.0186} [dict create $short $flat $long $flatmoved] \
            {1 1 2.5074 2.5074} [dict create $short $steep $long $steep]]
    }
    if {$long eq "window"} {
        # the boundaries bisected with the longer window: the steep entry's
        # 1.5 ps earlier, the flat one's 0.5 ps later
        dict for {entry pair} $entries {
            set boundary [dict get $pair $short boundary]
            dict set entries $entry windowed [dict create boundary \
                [expr {$boundary == -300e-12 ? $boundary - 1.5e-12 : $boundary + 0.5e-12}]]
        }
    }
    return [dict create hold_rise $entries]
}

test rows-1 {just inside 0.05 ps passes, just past it fails} -body {
    lmap moved {0.049e-12 0.051e-12} {
        lassign [alcorn::settle::rows [table $moved]] failed rows
        list $failed [lindex [split [lindex $rows 0] |] end-1]
    }
} -result {{0 { pass }} {1 { FAIL }}}

test rows-2 {the flattest entry is found in either order} -body {
    lmap order {{} reversed} {
        lassign [alcorn::settle::rows [table 0.02e-12 $order]] failed rows
        string trim [lindex [split [lindex $rows 0] |] 3]
    }
} -result {{2.5074, 2.5074 ns: 0.020 ps} {0.0186, 0.0186 ns: 0.020 ps}}

test rows-3 {with the window, just inside 0.1 ps passes and just past it fails, in either order} -body {
    lmap {moved order} {0.099e-12 {} 0.101e-12 {} 0.099e-12 reversed 0.101e-12 reversed} {
        lassign [alcorn::settle::rows [table $moved $order window] window] failed rows
        list $failed [lindex [split [lindex $rows 0] |] end-2]
    }
} -result {{0 { pass }} {1 { FAIL }} {0 { pass }} {1 { FAIL }}}

test rows-4 {the window's rows ignore the longer quiet time, and a run without the window is left out} -body {
    set entries [dict get [table 0.2e-12 {} window] hold_rise]
    dict set entries {0 0 0.0186 0.0186} 1e-08 [probed -300e-12 {{} 901e-12 880e-12}]
    dict unset entries {0 0 0.0186 0.0186} window
    lassign [alcorn::settle::rows [dict create hold_rise $entries] window] failed rows
    list $failed [string trim [lindex [split [lindex $rows 0] |] 5]]
} -result {1 {0.200 ps}}

test rows-5 {a trial that gains an edge with the longer window fails} -body {
    set entries [dict get [table 0 {} window] hold_rise]
    dict set entries {1 1 2.5074 2.5074} window [probed -400e-12 {880e-12 900e-12 899e-12}]
    lassign [alcorn::settle::rows [dict create hold_rise $entries] window] failed rows
    list $failed [string trim [lindex [split [lindex $rows 0] |] 3]]
} -result {1 {2.5074, 2.5074 ns: an edge in one run only}}

test rows-7 {the largest boundary move with the longer window keeps its sign, in either order; a missing bisection fails} -body {
    set result {}
    foreach order {{} reversed} {
        lassign [alcorn::settle::rows [table 0 $order window] window] failed rows
        lappend result [string trim [lindex [split [lindex $rows 0] |] end-1]]
    }
    set entries [dict get [table 0 {} window] hold_rise]
    dict unset entries {0 0 0.0186 0.0186} windowed
    lappend result [flowerror {alcorn::settle::rows [dict create hold_rise $entries] window}]
} -result {{-1.50 ps} {-1.50 ps} {settle: hold_rise 0.0186 0.0186 has no boundary bisected with the longer window}}

test rows-6 {rows compare the quiet time or the window only} -body {
    flowerror {alcorn::settle::rows [table 0] stop}
} -result {settle: rows compare the quiet time or the window, not 'stop'}

test settle-usage {the step prints its usage on wrong arguments} -body {
    exec tclsh [file join [alcorn::path] bin alcorn] settle sg13g2_dfrbp_1 2>@1
} -returnCodes error -match glob -result {*usage: alcorn settle CELL CORNER*}

test settle-table {a table the cell does not have fails before any run} -body {
    flowerror {alcorn::settle::run sg13g2_dfrbp_1 typ_1p50V_25C nosuch 1}
} -result {settle: sg13g2_dfrbp_1 has no table nosuch}

test settle-sweep {a sweep time must lie past 10 ns and be a number} -body {
    list [flowerror {alcorn::settle::run sg13g2_dfrbp_1 typ_1p50V_25C hold_rise 1 10e-9}] \
        [flowerror {alcorn::settle::run sg13g2_dfrbp_1 typ_1p50V_25C hold_rise 1 20ns}]
} -result {{settle: a sweep time must be a number of seconds above 10e-9, not '10e-9'} {settle: a sweep time must be a number of seconds above 10e-9, not '20ns'}}

test sweeprows-1 {the largest-slew entry at each quiet time, an edge missing at one step, the window's run left out} -body {
    set result [probed -400e-12 {{} 900e-12 899e-12}]
    dict set result relaxed {delay 818.2e-12}
    set longer [probed -400e-12 {{} 897.8e-12 896.6e-12}]
    dict set longer relaxed {delay 818.1e-12}
    alcorn::settle::sweeprows [dict create hold_rise [dict create {0 0 0.0186 0.0186} {} \
        {1 1 2.5074 2.5074} [dict create 5e-9 $result 4e-08 $longer window $result windowed $result]]]
} -result {{| hold_rise | 2.5074, 2.5074 ns | 5 | 818.200 | no edge, 900.000, 899.000 |} {| hold_rise | 2.5074, 2.5074 ns | 40 | 818.100 | no edge, 897.800, 896.600 |}}

foreach name {probed table} {
    rename $name {}
}
apply {{keep} {
    foreach name [info globals] {
        if {$name ni $keep} {
            unset ::$name
        }
    }
}} $globals
cleanupTests
