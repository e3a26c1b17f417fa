source [file join [file dirname [info script]] helpers.tcl]
source [file join $casedir char support.tcl]
set globals [info globals]

set scratch [chartest::scratch char]
set repository $alcorn::root
set recorded [file join $casedir char recorded]


proc tables {figures name} {
    lmap row [dict get $figures $name] {lmap value $row {format %.7g $value}}
}

# CONTEXT
test context-1 {a missing RC netlist names the file and the step to run} -setup {
    set alcorn::root [chartest::tree missing]
} -body {
    flowerror {alcorn::char::context sg13g2_dfrbp_1 typ_1p50V_25C}
} -cleanup {
    set alcorn::root $repository
} -result "[file join [file dirname $scratch] alcorn-tree-missing-[pid] build extract rc sg13g2_dfrbp_1.spice]: no RC netlist; run bin/alcorn extract sg13g2_dfrbp_1 first"

test context-2 {levels, swing and grids come from the kit header} -setup {
    set alcorn::root [chartest::tree present]
    alcorn::writefile [file join $alcorn::root build extract rc sg13g2_dfrbp_1.spice] ""
    alcorn::writefile [file join $alcorn::root build check sg13g2_dfrbp_1.txt] "sg13g2_dfrbp_1: pass, 34 devices\n"
} -body {
    set ctx [alcorn::char::context sg13g2_dfrbp_1 typ_1p50V_25C {}]
    list [dict get $ctx levels] [format %.6g $alcorn::char::swing] [dict get $ctx fast] [dict get $ctx section] \
        [lmap index [dict get $ctx grids delay] {llength $index}] [alcorn::char::level $ctx in]
} -cleanup {
    set alcorn::root $repository
    set alcorn::char::swing 0.6
} -result {{in 0.5 out 0.5 low 0.2 high 0.8} 0.6 1.86e-11 mos_tt {7 7} 0.75}

# A kept file of our own: the delay pair of the family, and one corner's
# setup_rise pair
proc keptgrids {text script} {
    set saved $alcorn::root
    set alcorn::root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-grids-[pid]]
    file mkdir [file join $alcorn::root config]
    alcorn::writefile [file join $alcorn::root config grids.tcl] $text
    try {
        return [uplevel 1 $script]
    } finally {
        file delete -force $alcorn::root
        set alcorn::root $saved
    }
}
set keptfile {
set sg13g2_dfrbp_1 {
    delay {{0.0186 1 2.5074} {0.001 0.3}}
}
set sg13g2_dfrbp_1/typ_1p50V_25C {
    run {{setup_rise: by hand}}
    setup_rise {{0.0186 0.5 2.5074} {0.0186 2.5074}}
}
}

test grids-1 {kept vectors apply to the tables named, the bend to the rest, the nearest corner's to another corner} -body {
    set delay [dict get [alcorn::corners::spec typ_1p50V_25C] templates TIMING_DELAY_7x7ds1]
    keptgrids $keptfile {
        set all [alcorn::char::grids sg13g2_dfrbp_1 typ_1p50V_25C $delay all]
        set some [alcorn::char::grids sg13g2_dfrbp_1 typ_1p50V_25C $delay delay]
        set other [alcorn::char::grids sg13g2_dfrbp_1 typ_1p50V_125C $delay all]
    }
    list [dict get $all delay] [dict get $all setup_rise] [lindex [dict get $all setup_fall] 0] \
        [lindex [dict get $some setup_rise] 0] [lindex [dict get $other setup_rise] 1] [dict get $some delay]
} -result {{{0.0186 1 2.5074} {0.001 0.3}} {{0.0186 0.5 2.5074} {0.0186 2.5074}} {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074} {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074} {0.0186 2.5074} {{0.0186 1 2.5074} {0.001 0.3}}}

test grids-1a {a cell with no kept vectors starts from the cell it is like} -body {
    set delay [dict get [alcorn::corners::spec typ_1p50V_25C] templates TIMING_DELAY_7x7ds1]
    keptgrids $keptfile {
        set like [alcorn::char::grids sg13g2_dfrbp_2 typ_1p20V_25C $delay all sg13g2_dfrbp_1]
        set alone [alcorn::char::grids sg13g2_dfrbp_2 typ_1p20V_25C $delay all]
    }
    list [dict get $like delay] [dict get $like setup_rise] [lindex [dict get $alone delay] 1] [lindex [dict get $alone setup_rise] 1 1]
} -result {{{0.0186 1 2.5074} {0.001 0.3}} {{0.0186 0.5 2.5074} {0.0186 2.5074}} {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3} 0.08773}

# Each table comes from the nearest corner that keeps it, the cell's own
# or the like cell's; on one corner the cell's own wins.
test grids-1b {own kept tables and the like cell's, the nearest corner for each} -body {
    set delay [dict get [alcorn::corners::spec typ_1p50V_25C] templates TIMING_DELAY_7x7ds1]
    keptgrids {
        set sg13g2_dfrbp_1/typ_1p20V_25C {setup_rise {{0.0186 0.3 2.5074} {0.0186 2.5074}} hold_fall {{0.0186 0.4 2.5074} {0.0186 2.5074}}}
        set sg13g2_lgcp_1/slow_1p08V_125C {hold_fall {{0.0186 0.6 2.5074} {0.0186 2.5074}}}
        set sg13g2_dfrbp_1/slow_1p08V_125C {hold_fall {{0.0186 0.7 2.5074} {0.0186 2.5074}}}
    } {
        set near [alcorn::char::grids sg13g2_lgcp_1 slow_1p08V_125C $delay all sg13g2_dfrbp_1]
        set slow [alcorn::char::grids sg13g2_lgcp_1 slow_1p35V_125C $delay all sg13g2_dfrbp_1]
        set far [alcorn::char::grids sg13g2_lgcp_1 typ_1p20V_25C $delay all sg13g2_dfrbp_1]
    }
    list [lindex [dict get $near hold_fall] 0 1] [lindex [dict get $near setup_rise] 0 1] \
        [lindex [dict get $slow hold_fall] 0 1] \
        [lindex [dict get $far hold_fall] 0 1] [lindex [dict get $far setup_rise] 0 1] [llength [lindex [dict get $far hold_rise] 0]]
} -result {0.6 0.3 0.6 0.4 0.3 7}

# NEAREST KEPT CORNER
# Same process first, then temperature, then supply; each case with the
# kept keys in both orders.
proc nearest {corner keys} {
    set first [alcorn::char::nearest cell $corner [dict create {*}[concat {*}[lmap key $keys {list cell/$key {}}]]]]
    set second [alcorn::char::nearest cell $corner [dict create {*}[concat {*}[lmap key [lreverse $keys] {list cell/$key {}}]]]]
    expr {$first eq $second ? $first : "order matters: $first $second"}
}

test nearest-1 {another process: the nearest temperature} -body {
    list [nearest slow_1p08V_125C {typ_1p50V_25C typ_1p50V_125C}] [nearest fast_1p32V_m40C {typ_1p50V_25C typ_1p50V_125C}]
} -result {cell/typ_1p50V_125C cell/typ_1p50V_25C}

test nearest-2 {the same process before a nearer temperature} -body {
    nearest slow_1p08V_125C {typ_1p20V_125C slow_1p35V_m40C}
} -result cell/slow_1p35V_m40C

test nearest-3 {the same temperature before a nearer supply} -body {
    nearest typ_1p20V_m40C {typ_1p20V_25C typ_1p50V_m40C}
} -result cell/typ_1p50V_m40C

test nearest-4 {then the nearer supply} -body {
    nearest typ_1p32V_25C {typ_1p50V_25C typ_1p20V_25C}
} -result cell/typ_1p20V_25C

test nearest-6 {a table the nearest corner lacks comes from the next nearest} -body {
    set delay [dict get [alcorn::corners::spec typ_1p50V_25C] templates TIMING_DELAY_7x7ds1]
    keptgrids {
        set sg13g2_dfrbp_1/typ_1p50V_25C {setup_rise {{0.0186 0.3 2.5074} {0.0186 2.5074}} hold_rise {{0.0186 0.4 2.5074} {0.0186 2.5074}}}
        set sg13g2_dfrbp_1/typ_1p20V_25C {hold_rise {{0.0186 0.2 2.5074} {0.0186 2.5074}}}
    } {
        set grids [alcorn::char::grids sg13g2_dfrbp_1 typ_1p20V_25C $delay all]
    }
    list [lindex [dict get $grids setup_rise] 0 1] [lindex [dict get $grids hold_rise] 0 1] [llength [lindex [dict get $grids hold_fall] 0]]
} -result {0.3 0.2 7}

test nearest-5 {no kept corner} -body {
    alcorn::char::nearest cell typ_1p20V_25C {other/typ_1p20V_25C {}}
} -result {}

test grids-3 {a table of the cell's own beyond the six is taken from its kept corner} -body {
    set delay [dict get [alcorn::corners::spec typ_1p50V_25C] templates TIMING_DELAY_7x7ds1]
    keptgrids {
        set sg13g2_sdfbbp_1/typ_1p50V_25C {recovery_rise_SET_B {{0.0186 0.7 2.5074} {0.0186 2.5074}}}
    } {
        set grids [alcorn::char::grids sg13g2_sdfbbp_1 typ_1p20V_25C $delay all sg13g2_dfrbp_1 {recovery_rise_SET_B}]
        set message [flowerror {alcorn::char::grids sg13g2_sdfbbp_1 typ_1p20V_25C $delay all sg13g2_dfrbp_1}]
    }
    list [lindex [dict get $grids recovery_rise_SET_B] 0 1] [llength [lindex [dict get $grids recovery_rise] 0]] $message
} -result {0.7 7 {config/grids.tcl: sg13g2_sdfbbp_1/typ_1p50V_25C holds an unknown table 'recovery_rise_SET_B'}}

test grids-2 {an unknown table under a corner fails naming it} -body {
    set delay [dict get [alcorn::corners::spec typ_1p50V_25C] templates TIMING_DELAY_7x7ds1]
    keptgrids "set sg13g2_dfrbp_1/typ_1p50V_25C {setup_sideways {{1 2} {3 4}}}" {
        flowerror {alcorn::char::grids sg13g2_dfrbp_1 typ_1p50V_25C $delay all}
    }
} -result {config/grids.tcl: sg13g2_dfrbp_1/typ_1p50V_25C holds an unknown table 'setup_sideways'}

# PULSE-WIDTH SLEWS
# Kept slews at slow_1p08V_125C and at the other process and supply
set pulsekept {
set sg13g2_dfrbp_1/slow_1p08V_125C {pulse {{0.0186 0.05 0.08773 2.5074}}}
set sg13g2_dfrbp_1/slow_1p35V_125C {pulse {{0.0186 0.06 2.5074}}}
set sg13g2_dfrbp_1/fast_1p08V_125C {pulse {{0.0186 0.07 2.5074}}}
set sg13g2_dfrbp_1/slow_1p08V_m40C {pulse {{0.0186 0.09 2.5074}}}
set sg13g2_dfrbp_2/slow_1p08V_25C {pulse {{0.0186 0.04 2.5074}}}
}
set start {0.0186 0.08773 2.5074}

test pulseslews-1 {the kept slews of the same process and supply nearest in temperature, in both orders of distance} -body {
    keptgrids $pulsekept {
        list [alcorn::char::pulseslews sg13g2_dfrbp_1 slow_1p08V_125C $start] [alcorn::char::pulseslews sg13g2_dfrbp_1 slow_1p08V_25C $start] \
            [alcorn::char::pulseslews sg13g2_dfrbp_1 slow_1p08V_m40C $start] [alcorn::char::pulseslews sg13g2_dfrbp_1 slow_1p08V_125C $start 0]
    }
} -result {{{0.0186 0.05 0.08773 2.5074}} {{0.0186 0.09 2.5074}} {{0.0186 0.09 2.5074}} {{0.0186 0.08773 2.5074}}}

test pulseslews-1b {the nearest temperature wins with the kept corners in the other order} -body {
    keptgrids {
set sg13g2_dfrbp_1/slow_1p08V_m40C {pulse {{0.0186 0.09 2.5074}}}
set sg13g2_dfrbp_1/slow_1p08V_125C {pulse {{0.0186 0.05 0.08773 2.5074}}}
    } {
        list [alcorn::char::pulseslews sg13g2_dfrbp_1 slow_1p08V_25C $start] [alcorn::char::pulseslews sg13g2_dfrbp_1 slow_1p08V_125C $start]
    }
} -result {{{0.0186 0.09 2.5074}} {{0.0186 0.05 0.08773 2.5074}}}

test pulseslews-2 {another process, supply or cell never gives its slews} -body {
    keptgrids $pulsekept {
        list [alcorn::char::pulseslews sg13g2_dfrbp_1 typ_1p08V_125C $start] [alcorn::char::pulseslews sg13g2_dfrbp_1 slow_1p20V_125C $start] \
            [alcorn::char::pulseslews sg13g2_dlhq_1 slow_1p08V_125C $start]
    }
} -result {{{0.0186 0.08773 2.5074}} {{0.0186 0.08773 2.5074}} {{0.0186 0.08773 2.5074}}}

test pulseslews-3 {kept slews with two vectors, other ends or no increase fail naming the key} -body {
    lmap text {
        {set sg13g2_dfrbp_1/slow_1p08V_125C {pulse {{0.0186 2.5074} {0.0186 2.5074}}}}
        {set sg13g2_dfrbp_1/slow_1p08V_125C {pulse {{0.0186 1.0}}}}
        {set sg13g2_dfrbp_1/slow_1p08V_125C {pulse {{0.0186 0.5 0.4 2.5074}}}}
        {set sg13g2_dfrbp_1/slow_1p08V_125C {pulse {{0.0186 x 2.5074}}}}
    } {
        keptgrids $text {flowerror {alcorn::char::pulseslews sg13g2_dfrbp_1 slow_1p08V_125C $start}}
    }
} -result {{config/grids.tcl: sg13g2_dfrbp_1/slow_1p08V_125C pulse needs one slew vector, not 2} {config/grids.tcl: sg13g2_dfrbp_1/slow_1p08V_125C pulse '0.0186 1.0' must run from 0.0186 to 2.5074 ns} {config/grids.tcl: sg13g2_dfrbp_1/slow_1p08V_125C pulse '0.0186 0.5 0.4 2.5074' is not an increasing list of slews} {config/grids.tcl: sg13g2_dfrbp_1/slow_1p08V_125C pulse '0.0186 x 2.5074' is not an increasing list of slews}}

test pulseslews-4 {kept slews sit beside the constraint pairs of a corner} -body {
    set delay [dict get [alcorn::corners::spec typ_1p50V_25C] templates TIMING_DELAY_7x7ds1]
    keptgrids "set sg13g2_dfrbp_1/typ_1p50V_25C {pulse {{0.0186 2.5074}} setup_rise {{0.0186 0.5 2.5074} {0.0186 2.5074}}}" {
        lindex [dict get [alcorn::char::grids sg13g2_dfrbp_1 typ_1p50V_25C $delay all] setup_rise] 0 1
    }
} -result 0.5

# Seven points from 18.6 ps to 2.5074 ns at the squares of 0, 1/6 ... 1
test bend-1 {points spaced as the square of a uniform step, ends kept} -body {
    list [alcorn::char::bend 0.0186 2.5074 7] [alcorn::char::bend 0 1 3]
} -result {{0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074} {0 0.25 1}}

test bend-2 {one point, or a range that does not increase, fails} -body {
    list [flowerror {alcorn::char::bend 0 1 1}] [flowerror {alcorn::char::bend 1 1 3}]
} -result {{bend: a vector needs at least two points, not '1'} {bend: '1' to '1' is not an increasing range}}

# CPU BUDGET
test cpu-1 {CPU minutes summed per part, fractions included} -body {
    set dir [file join $scratch cpu]
    alcorn::writefile [file join $dir clock s0 cpu.txt] "30.5 0.1\n"
    alcorn::writefile [file join $dir clock s1 cpu.txt] "29.5 0.0\n"
    alcorn::writefile [file join $dir setup_rise e0_0 cpu.txt] "6.03 0.03\n"
    set parts [alcorn::char::cpu $dir]
    list [format %.4f [dict get $parts clock]] [format %.4f [dict get $parts setup_rise]]
} -result {1.0017 0.1010}

test cpu-3 {a job that failed counts its CPU seconds below the exit line} -body {
    set dir [file join $scratch cpu3]
    alcorn::writefile [file join $dir setup_rise e3_0 cpu.txt] "Command exited with non-zero status 1\n8.28 0.10\n"
    format %.3f [dict get [alcorn::char::cpu $dir] setup_rise]
} -result 0.140

test cpu-5 {an empty CPU file of a stopped job is not counted, of a finished one it fails} -body {
    set dir [file join $scratch cpu5]
    alcorn::writefile [file join $dir clock s0 cpu.txt] "30.5 0.1\n"
    alcorn::writefile [file join $dir clock s1 cpu.txt] ""
    set stopped [format %.4f [dict get [alcorn::char::cpu $dir] clock]]
    alcorn::writefile [file join $dir clock s1 done] ""
    list $stopped [flowerror {alcorn::char::cpu $dir}]
} -result [list 0.5100 "[file join $scratch cpu5 clock s1 cpu.txt]: no CPU seconds"]

test cpu-4 {any other first line fails naming the file} -body {
    set dir [file join $scratch cpu4]
    alcorn::writefile [file join $dir clock s0 cpu.txt] "Killed\n8.28 0.10\n"
    flowerror {alcorn::char::cpu $dir}
} -result "[file join $scratch cpu4 clock s0 cpu.txt]: no CPU seconds"

test cpu-2 {a garbled CPU file fails naming it} -body {
    set dir [file join $scratch cpu2]
    alcorn::writefile [file join $dir clock s0 cpu.txt] "Command exited with non-zero status 1\n"
    flowerror {alcorn::char::cpu $dir}
} -match glob -result "*cpu2/clock/s0/cpu.txt: no CPU seconds"

# CHECK BEFORE SIMULATION
proc checked {name report {age 0}} {
    set root [chartest::tree $name]
    set netlist [file join $root build extract rc sg13g2_dfrbp_1.spice]
    alcorn::writefile $netlist ""
    if {$report ne ""} {
        set path [file join $root build check sg13g2_dfrbp_1.txt]
        alcorn::writefile $path $report
        file mtime $path [expr {[file mtime $netlist] + $age}]
    }
    return $root
}

test context-3 {no check report stops the cell} -setup {
    set alcorn::root [checked unchecked ""]
} -body {
    flowerror {alcorn::char::context sg13g2_dfrbp_1 typ_1p50V_25C}
} -cleanup {
    set alcorn::root $repository
} -match glob -result "*build/check/sg13g2_dfrbp_1.txt: sg13g2_dfrbp_1 has not passed bin/alcorn check*"

test context-4 {a failed check stops the cell} -setup {
    set alcorn::root [checked failed "sg13g2_dfrbp_1: 1 defects\n"]
} -body {
    flowerror {alcorn::char::context sg13g2_dfrbp_1 typ_1p50V_25C}
} -cleanup {
    set alcorn::root $repository
} -match glob -result "*has not passed bin/alcorn check*"

test context-5 {a check older than the netlist stops the cell} -setup {
    set alcorn::root [checked stale "sg13g2_dfrbp_1: pass, 34 devices\n" -10]
} -body {
    flowerror {alcorn::char::context sg13g2_dfrbp_1 typ_1p50V_25C}
} -cleanup {
    set alcorn::root $repository
} -match glob -result "*has not passed bin/alcorn check since its netlist was written"

rename checked {}

# THRESHOLDS
# A copy of the kit header up to its first cell, with one attribute changed
proc header {attribute value} {
    set kit [alcorn::pdk libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p50V_25C.lib]
    set lines {}
    foreach line [split [alcorn::readfile $kit] \n] {
        if {[regexp {^\s*cell\s*\(} $line]} break
        regsub "^(\\s*$attribute\\s*:\\s*)\[^;\]*;" $line "\\1$value;" line
        lappend lines $line
    }
    set path [file join $::scratch header sg13g2_stdcell_typ_1p50V_25C.lib]
    alcorn::writefile $path "[join $lines \n]\n\}\n"
    return $path
}

proc line {path attribute} {
    set number 0
    foreach line [split [alcorn::readfile $path] \n] {
        incr number
        if {[regexp "^\\s*$attribute\\s*:" $line]} {
            return $number
        }
    }
    error "no $attribute in $path"
}

test thresholds-1 {the kit's thresholds} -body {
    set path [header input_threshold_pct_rise 50]
    alcorn::char::thresholds [dict merge [alcorn::corners::header $path] [list source $path]]
} -result {in 0.5 out 0.5 low 0.2 high 0.8}

test thresholds-2 {rise and fall thresholds that differ name the file and line} -body {
    set path [header input_threshold_pct_fall 40]
    set message [flowerror {alcorn::char::thresholds [dict merge [alcorn::corners::header $path] [list source $path]]}]
    list [string match "$path:[line $path input_threshold_pct_fall]: *" $message] \
        [string match "*input_threshold_pct_fall*" $message]
} -result {1 1}

test thresholds-3 {a slew derate just under 1 is refused} -body {
    set path [header slew_derate_from_library 0.99]
    flowerror {alcorn::char::thresholds [dict merge [alcorn::corners::header $path] [list source $path]]}
} -match glob -result "$scratch/header/sg13g2_stdcell_typ_1p50V_25C.lib*slew_derate_from_library 0.99 is not supported"

# WAVEFORMS
test ramp-1 {a 30 ps slew between 20 % and 80 % is a 50 ps ramp} -body {
    set alcorn::char::swing 0.6
    format %.6g [alcorn::char::ramp 30e-12]
} -result 5e-11

test pwl-1 {a source from its start level and edges} -body {
    set alcorn::char::swing 0.6
    alcorn::char::pwl D D 1 {{1e-9 fall 30e-12} {2e-9 rise 60e-12}} 1.5
} -result {VD D 0 PWL(0 1.5 1e-09 1.5 1.05e-09 0.0 2e-09 0.0 2.1e-09 1.5)}

test pwl-2 {an edge at an expression keeps it in braces for alterparam} -body {
    set alcorn::char::swing 0.6
    alcorn::char::pwl D D 0 {{4e-09-off rise 30e-12}} 1.5
} -result {VD D 0 PWL(0 0.0 {4e-09-off} 0.0 {4e-09-off+5e-11} 1.5)}

# SETTLE FLAG
# A transient to 1 ns, followed by the flag for a given stop time
proc settled {stop} {
    set dir [file join $::scratch settle]
    set lines [list "* settle flag" "V1 a 0 1" "R1 a b 1k" "C1 b 0 1p" ".control" "tran 1p 1n" \
        {*}[alcorn::char::settle $stop] ".endc" ".end"]
    alcorn::writefile [file join $dir deck.sp] "[join $lines \n]\n"
    alcorn::session::spiceinit $dir
    exec sh -c "cd '$dir' && ngspice -b deck.sp > out.txt 2>&1"
    set path [file join $dir out.txt]
    dict get [alcorn::outcome::parse [alcorn::readfile $path] out.txt] figures
}

test settle-1 {a run that reached its stop prints the flag} -body {
    settled 1e-9
} -result {settled 1.0}

# The stop is rounded to six digits as on the tran line, then given a
# margin of 1e-6.
test settle-2 {a stop that rounds to the transient's end still prints it} -body {
    settled 1.0000004e-9
} -result {settled 1.0}

test settle-3 {the next six-digit stop past the end prints no flag} -body {
    flowerror {settled 1.00001e-9}
} -match glob -result {out.txt line *: block ends without the settle flag (settled = 1)}

# DECKS
test deck-1 {the title comes first and every field is filled} -body {
    set ctx [chartest::context $scratch /some/netlist.spice]
    set text [alcorn::char::deck $ctx "a title" {VA A 0 0} {CQ Q 0 1f} {{tran 1p 1n}} off=0]
    set lines [split $text \n]
    list [lindex $lines 0] [regexp {@[A-Z]+@} $text] \
        [lsearch -inline $lines .include*] [lsearch -inline $lines X1*] [lsearch -inline $lines .param*]
} -result {{* a title} 0 {.include /some/netlist.spice} {X1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1} {.param vdd=1.50 off=0}}

test clockdeck-1 {D is high at the first clock edge and low at the second} -body {
    set ctx [chartest::context $scratch]
    lassign [alcorn::char::clockdeck $ctx 18.6e-12 {1e-15} Q] text windows
    set clock [chartest::points $text CLK]
    set data [chartest::points $text D]
    lmap crossing [chartest::crossings $clock 0.75] {
        lassign $crossing time edge
        list $edge [chartest::at $data $time]
    }
} -result {{rise 1.5} {fall 0.0} {rise 0.0}}

test clockdeck-2 {each output's rise and fall are timed from the clock edges that store 1 and 0} -body {
    set ctx [chartest::context $scratch]
    lmap output {Q Q_N} {
        lassign [alcorn::char::clockdeck $ctx 18.6e-12 {1e-15} $output] text
        lmap name [list d_${output}_rise_0 d_${output}_fall_0] {
            regexp -line "^meas tran $name trig v\\(CLK\\) val=0.75 (rise=\\d) targ v\\((\\S+)\\) val=0.75 (\\S+)\$" $text -> trigger pin target
            list $trigger $pin $target
        }
    }
} -result {{{rise=1 Q rise=1} {rise=2 Q fall=1}} {{rise=2 Q_N rise=1} {rise=1 Q_N fall=1}}}

test clockdeck-3 {the energy windows run from each clock edge to the next change} -body {
    set ctx [chartest::context $scratch]
    lassign [alcorn::char::clockdeck $ctx 18.6e-12 {1e-15} Q] text windows
    dict map {key value} $windows {format %.6g $value}
} -result {1 5.031e-09 2 5.031e-09}

# A capacitor on both outputs is the deck that made CLK to Q up to 5.6 %
# fast against a design that leaves Q_N open.
test clockdeck-4 {the timed output alone carries a capacitor, and every load run alters it alone} -body {
    set ctx [chartest::context $scratch]
    lmap output {Q Q_N} {
        lassign [alcorn::char::clockdeck $ctx 18.6e-12 {1e-15 3e-13} $output] text
        list [regexp -all -inline -line {^C\S+ .*$} $text] [regexp -all -inline -line {^alter .*$} $text] \
            [lsort -unique [regexp -all -inline -line {targ v\(\S+\)} $text]]
    }
} -result {{{{CQ Q 0 1e-15}} {{alter CQ=1e-15} {alter CQ=3e-13}} {{targ v(Q)}}} {{{CQ_N Q_N 0 1e-15}} {{alter CQ_N=1e-15} {alter CQ_N=3e-13}} {{targ v(Q_N)}}}}

test clockdeck-5 {an output that the cell lacks names the cell and its outputs} -body {
    flowerror {alcorn::char::clockdeck [chartest::context $scratch] 18.6e-12 {1e-15} QN}
} -result {sg13g2_dfrbp_1 has no output 'QN' (outputs: Q, Q_N)}

# CLOCK RESULTS
# clock/OUTPUT/s0/out.txt were recorded by record.tcl at one slew
# (18.6 ps) and loads of 1 fF and 300 fF, each output loaded alone.
proc recordedclock {} {
    chartest::context [file join $::casedir char] "" {0.0186} {0.001 0.3}
}

test clockresults-1 {delays and slews in ns, a row per slew and an entry per load} -body {
    set tables [alcorn::char::clockresults [recordedclock]]
    lmap name {d_Q_rise d_Q_fall d_Q_N_rise d_Q_N_fall t_Q_rise t_Q_N_fall} {tables $tables $name}
} -result {{{0.1378725 0.7314497}} {{0.1322627 0.6142946}} {{0.1036775 0.7134847}} {{0.1045082 0.6274272}} {{0.01690675 0.8897436}} {{0.0253883 0.6622951}}}

# By hand from the recorded figures, in pJ, each output booking half of
# the event, and the load taken off in the run where that output rises:
#   Q rise at 1 fF (Q run):       (-1.5 * (-4.18498e-14 + 2.771167e-9 * 5.031e-9) - 1e-15 * 1.5^2) / 2 = 0.03025189
#   Q fall at 300 fF (Q run):     -1.5 * (-3.63416e-14 + 1.097908e-8 * 5.031e-9) / 2                    = 0.02721477
#   Q_N fall at 1 fF (Q_N run):   -1.5 * (-4.02021e-14 + 2.770809e-9 * 5.031e-9) / 2                    = 0.03014112
#   Q_N rise at 300 fF (Q_N run): (-1.5 * (-4.85847e-13 + 3.948091e-8 * 5.031e-9) - 3e-13 * 1.5^2) / 2  = 0.02673628
test clockresults-2 {clock energy against a hand calculation} -body {
    set tables [alcorn::char::clockresults [recordedclock]]
    list [format %.7g [lindex [dict get $tables e_Q_rise] 0 0]] [format %.7g [lindex [dict get $tables e_Q_fall] 0 1]] \
        [format %.7g [lindex [dict get $tables e_Q_N_fall] 0 0]] [format %.7g [lindex [dict get $tables e_Q_N_rise] 0 1]]
} -result {0.03025189 0.02721477 0.03014112 0.02673628}

# A power tool adds the internal power of Q and Q_N at the loads each
# carries. With 300 fF on Q and Q_N open (its 1 fF entry), the two must
# add up to the event of the run that loads Q alone, 61.006 fJ, within 1 %.
test clockresults-3 {Q at 300 fF and Q_N open book the clock edge once, within 1 %} -body {
    set tables [alcorn::char::clockresults [recordedclock]]
    set sum [expr {[lindex [dict get $tables e_Q_rise] 0 1] + [lindex [dict get $tables e_Q_N_fall] 0 0]}]
    list [format %.5f $sum] [expr {abs($sum / 0.06100622 - 1) <= 0.01}] \
        [expr {[tcl::mathfunc::min {*}[concat {*}[lmap name {e_Q_rise e_Q_fall e_Q_N_rise e_Q_N_fall} {concat {*}[dict get $tables $name]}]]] > 0}]
} -result {0.06064 1 1}

test clockresults-4 {an output lacking a figure names the file} -setup {
    set dir [file join $scratch lacking]
    foreach output {Q Q_N} {
        set text [alcorn::readfile [file join $casedir char clock $output s0 out.txt]]
        alcorn::writefile [file join $dir clock $output s0 out.txt] [regsub -line {^d_q_fall_1 .*\n} $text ""]
    }
} -body {
    flowerror {alcorn::char::clockresults [chartest::context $dir "" {0.0186} {0.001 0.3}]}
} -match glob -result "[file join $scratch lacking clock Q s0 out.txt]*d_q_fall_1*"

test energy-1 {the energy formula against a hand calculation} -body {
    # -1.5 * (-2e-13 - (-1e-6 * 5e-9)) - 1e-14 * 1.5^2 = 2.925e-13 - 2.25e-14
    format %.6g [alcorn::char::energy {vdd 1.5} -2e-13 -1e-6 5e-9 1e-14]
} -result 2.7e-13

test share-1 {a rising output's run takes its load off, a falling one's does not, and each of two outputs books half} -body {
    # (-1.5 * -2e-13 - 1e-14 * 2.25) / 2 and -1.5 * -2e-13 / 2, in pJ
    list [format %.6g [alcorn::char::share {vdd 1.5} {Q Q_N} rise -2e-13 0 5e-9 1e-14]] \
        [format %.6g [alcorn::char::share {vdd 1.5} {Q Q_N} fall -2e-13 0 5e-9 1e-14]] \
        [format %.6g [alcorn::char::share {vdd 1.5} {Q} fall -2e-13 0 5e-9 1e-14]]
} -result {0.13875 0.15 0.3}

# CLEAR DECKS
test cleardeck-1 {Q is clocked to 1, then RESET_B falls in each side state} -body {
    set ctx [chartest::context $scratch]
    lmap side [alcorn::char::sides $ctx] {
        lassign [alcorn::char::cleardeck $ctx $side 18.6e-12 {1e-15} Q] text
        set clock [chartest::points $text CLK]
        set data [chartest::points $text D]
        set clear [chartest::points $text RESET_B]
        set first [lindex [chartest::crossings $clock 0.75] 0]
        set fall [lindex [chartest::crossings $clear 0.75] end]
        list [lindex $first 1] [chartest::at $data [lindex $first 0]] [lindex $fall 1] \
            [chartest::at $clock [lindex $fall 0]] [chartest::at $data [lindex $fall 0]]
    }
} -result {{rise 1.5 fall 0.0 0.0} {rise 1.5 fall 0.0 1.5} {rise 1.5 fall 1.5 0.0} {rise 1.5 fall 1.5 1.5}}

test cleardeck-2 {the timed output alone carries a capacitor and is measured} -body {
    set ctx [chartest::context $scratch]
    lmap output {Q Q_N} {
        lassign [alcorn::char::cleardeck $ctx {CLK 0 D 0} 18.6e-12 {1e-15 3e-13} $output] text
        list [regexp -all -inline -line {^C\S+ .*$} $text] [regexp -all -inline -line {^alter .*$} $text] \
            [regexp -all -inline -line {^meas tran d_\S+} $text]
    }
} -result {{{{CQ Q 0 1e-15}} {{alter CQ=1e-15} {alter CQ=3e-13}} {{meas tran d_Q_fall_0} {meas tran d_Q_fall_1}}} {{{CQ_N Q_N 0 1e-15}} {{alter CQ_N=1e-15} {alter CQ_N=3e-13}} {{meas tran d_Q_N_rise_0} {meas tran d_Q_N_rise_1}}}}

test cleardeck-3 {an output that the cell lacks names the cell and its outputs} -body {
    flowerror {alcorn::char::cleardeck [chartest::context $scratch] {CLK 0 D 0} 18.6e-12 {1e-15} GCLK}
} -result {sg13g2_dfrbp_1 has no output 'GCLK' (outputs: Q, Q_N)}

# clear/OUTPUT/CLK0_D0/s0/out.txt were recorded by record.tcl at 18.6 ps,
# 1 fF and 300 fF. Q falls and Q_N rises; the event of the run with 300 fF
# on Q and Q_N open is -1.5 * (-3.16104e-14 + 1.131410e-8 * 5.031e-9)
# = 47.330 fJ, and Q falling books half of it. Q_N's half at 1 fF is
# (-1.5 * (-3.23714e-14 + 1.131099e-8 * 5.031e-9) - 1e-15 * 1.5^2) / 2
# = 23.111 fJ. The event grows with the load on Q, so the two halves add
# up to 1.2 % less than the event.
test clearpower-1 {Q at 300 fF and Q_N open book the clear event once, within 1 %, with no negative entry} -body {
    set ctx [recordedclock]
    set tables [alcorn::char::clearresults $ctx {Q {{CLK 0 D 0}} Q_N {{CLK 0 D 0}}}]
    set sum [expr {[lindex [dict get $tables e_Q_fall] 0 1] + [lindex [dict get $tables e_Q_N_rise] 0 0]}]
    list [format %.5f [lindex [dict get $tables e_Q_fall] 0 1]] [format %.5f [lindex [dict get $tables e_Q_N_rise] 0 0]] \
        [expr {abs($sum / 0.047330 - 1) <= 0.01}] \
        [expr {[tcl::mathfunc::min {*}[concat {*}[dict get $tables e_Q_fall]] {*}[concat {*}[dict get $tables e_Q_N_rise]]] > 0}]
} -result {0.02367 0.02311 1 1}

# SLOWEST STATE
# Probe outputs with Q fall delays per side, {end load} -> delay in ps
proc probes {dir delays} {
    set ctx [chartest::context $dir]
    foreach side [alcorn::char::sides $ctx] {
        set name [alcorn::char::sidename $side]
        foreach end {0 1} {
            set q {}
            set qn {}
            foreach load {0 1} {
                set delay [expr {[dict exists $delays $name] ? [dict get $delays $name $end$load] : 100}]
                dict set q d_Q_fall_$load ${delay}e-12
                dict set qn d_Q_N_rise_$load 100e-12
            }
            chartest::output [file join $dir probe Q $name s$end] $q
            chartest::output [file join $dir probe Q_N $name s$end] $qn
        }
    }
    return $ctx
}

test slowest-1 {the first state is slowest at every corner} -body {
    alcorn::char::slowest [probes [file join $scratch slow1] {CLK0_D0 {00 120 01 130 10 140 11 150}}]
} -result {Q {{CLK 0 D 0}} Q_N {{CLK 0 D 0}}}

test slowest-2 {the last state is slowest at every corner} -body {
    alcorn::char::slowest [probes [file join $scratch slow2] {CLK1_D1 {00 120 01 130 10 140 11 150}}]
} -result {Q {{CLK 1 D 1}} Q_N {{CLK 0 D 0}}}

test slowest-3 {different winners at the corners keep every state} -body {
    alcorn::char::slowest [probes [file join $scratch slow3] {CLK1_D0 {00 120 01 130 10 90 11 150} CLK0_D1 {00 101 01 101 10 101 11 101}}]
} -result {Q {{CLK 0 D 0} {CLK 0 D 1} {CLK 1 D 0} {CLK 1 D 1}} Q_N {{CLK 0 D 0}}}

# CLEAR RESULTS
# Two chosen states for Q; the larger entry is in the first state at
# 1 fF and in the second at 23.4 fF.
proc clears {dir first second} {
    set ctx [chartest::context $dir]
    foreach name {CLK0_D0 CLK1_D1} values [list $first $second] {
        set figures {}
        foreach load {0 1} value $values {
            foreach kind {d t} {
                dict set figures ${kind}_Q_fall_$load ${value}e-12
            }
            dict set figures c_$load -${value}e-15
            dict set figures s_$load 0
        }
        chartest::output [file join $dir clear Q $name s0] $figures
        if {$name eq "CLK0_D0"} {
            set figures {}
            foreach load {0 1} {
                foreach kind {d t} {
                    dict set figures ${kind}_Q_N_rise_$load 100e-12
                }
                dict set figures c_$load -100e-15
                dict set figures s_$load 0
            }
            chartest::output [file join $dir clear Q_N $name s0] $figures
        }
    }
    alcorn::char::clearresults $ctx {Q {{CLK 0 D 0} {CLK 1 D 1}} Q_N {{CLK 0 D 0}}}
}

# Energy by hand, half of the event on each output, with no load taken
# off for Q, which falls: -1.5 * -200e-15 / 2 = 0.15 pJ,
# -1.5 * -300e-15 / 2 = 0.225 pJ
test clearresults-1 {each entry is the largest over the chosen states} -body {
    set tables [clears [file join $scratch clear1] {200 100} {150 300}]
    lmap name {d_Q_fall t_Q_fall e_Q_fall} {tables $tables $name}
} -result {{{0.2 0.3}} {{0.2 0.3}} {{0.15 0.225}}}

test clearresults-2 {the same with the states in the other order} -body {
    set tables [clears [file join $scratch clear2] {150 300} {200 100}]
    lmap name {d_Q_fall t_Q_fall e_Q_fall} {tables $tables $name}
} -result {{{0.2 0.3}} {{0.2 0.3}} {{0.15 0.225}}}

# REFERENCES
test references-1 {another corner's tables steer the predictions; one it lacks starts alone, one without its grid fails} -body {
    set tables {setup_rise {} hold_rise {} non_seq_setup_rise {}}
    set reference {grids {setup_rise {{1 2} {3 4}} hold_rise {{1 2} {3 4}}} constraint {setup_rise {{0.1 0.2} {0.3 0.4}} hold_rise {{0.5 0.6} {0.7 0.8}}}}
    list [alcorn::char::references $reference $tables ref.tcl] \
        [flowerror {alcorn::char::references [dict remove $reference grids] $tables ref.tcl}]
} -result {{setup_rise {{1 2} {3 4} {{0.1 0.2} {0.3 0.4}}} hold_rise {{1 2} {3 4} {{0.5 0.6} {0.7 0.8}}}} {ref.tcl: no grid of the setup_rise table to start from}}

# CONSTRAINT AND PULSE ENTRIES
test entry-1 {a recorded setup entry in ns} -body {
    set ctx [chartest::context $recorded]
    tables [dict create setup_rise [alcorn::char::constraintvalues $ctx setup_rise]] setup_rise
} -result 0.1188066

# Pulse results in scratch: the recorded clock pulses and made-up RESET_B
# pulses per side state, the widest in the given state
proc pulses {dir widest} {
    foreach name {CLK_high CLK_low} {
        file mkdir [file join $dir pulse $name]
        file copy [file join $::recorded pulse $name s0p0186] [file join $dir pulse $name]
    }
    set ctx [chartest::context $dir]
    foreach side [alcorn::char::sides $ctx] {
        set name [alcorn::char::sidename $side]
        set value [expr {$name eq $widest ? 90e-12 : 70e-12}]
        alcorn::writefile [file join $dir pulse RESET_B_low $name s0p0186 result.tcl] [list value $value]
    }
    dict map {name table} [alcorn::char::pulsevalues $ctx] {
        lassign $table slews row
        list $slews [format %.7g $row]
    }
}

test entry-2 {pulse widths per pin and level, RESET_B the widest over the states, first} -body {
    pulses [file join $scratch pulse1] CLK0_D0
} -result {CLK_high {0.0186 0.08700098} CLK_low {0.0186 0.1234634} RESET_B_low {0.0186 0.09}}

test entry-3 {the same with the widest state last} -body {
    pulses [file join $scratch pulse2] CLK1_D1
} -result {CLK_high {0.0186 0.08700098} CLK_low {0.0186 0.1234634} RESET_B_low {0.0186 0.09}}

test entry-4 {a result without a value names the file} -setup {
    alcorn::writefile [file join $scratch novalue result.tcl] "bracket {1e-12 2e-12}"
} -body {
    flowerror {alcorn::char::entry [file join $scratch novalue]}
} -result "[file join $scratch novalue result.tcl]: no value"

# CELL DESCRIPTIONS
test cell-1 {roles, arcs and the LEF area of sg13g2_dfrbp_1} -body {
    set cell [alcorn::cell::load sg13g2_dfrbp_1]
    list [dict get $cell clock] [dict get $cell data] [dict get $cell clear] [dict get $cell outputs] \
        [llength [alcorn::cell::arcs $cell min_pulse_width]] [format %.6g [alcorn::cell::area sg13g2_dfrbp_1]]
} -result {CLK D RESET_B {Q Q_N} 2 52.6176}

proc description {name text} {
    set root [file join $::scratch cells-$name]
    file mkdir [file join $root cells]
    set lines {}
    foreach line [split [alcorn::readfile [file join $::repository cells sg13g2_dfrbp_1.tcl]] \n] {
        lappend lines $line
    }
    alcorn::writefile [file join $root cells $name.tcl] [string map $text [join $lines \n]]
    return $root
}

test cell-2 {a description lacking a key names the file and the key} -setup {
    set alcorn::root [description nokey {"set clear RESET_B" ""}]
} -body {
    flowerror {alcorn::cell::load nokey}
} -cleanup {
    set alcorn::root $repository
} -result "[file join $scratch cells-nokey cells nokey.tcl]: 'clear' is not set"

test cell-3 {an arc lacking its type names the file} -setup {
    set alcorn::root [description noarc {"related CLK     type rising_edge sense non_unate\}\n    \{pin Q_N" "related CLK sense non_unate\}\n    \{pin Q_N"}]
} -body {
    flowerror {alcorn::cell::load noarc}
} -cleanup {
    set alcorn::root $repository
} -match glob -result "[file join $scratch cells-noarc cells noarc.tcl]: an arc lacks 'type': *"

test cell-4 {a cell without a description} -body {
    flowerror {alcorn::cell::load nocell}
} -result "[alcorn::path cells nocell.tcl]: no description of cell nocell"

# CLEANUP
foreach name {tables header line settled recordedclock probes clears pulses description} {
    rename $name {}
}
chartest::cleanup
apply {{keep} {
    foreach name [info globals] {
        if {$name ni $keep} {
            unset ::$name
        }
    }
}} $globals
rename nearest {}
cleanupTests
