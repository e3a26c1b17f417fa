namespace eval alcorn::inversion {
    variable first 0.80        ;# V, coarse sweep
    variable last 1.65
    variable step 0.05
    variable cold -40          ;# C, the slope is the secant between these
    variable hot 125
    variable resolution 0.005  ;# V, width of a narrowed bracket
    variable near {15 35}      ;# C, the slope at 25 C
    variable outside {-55 150} ;# C, beyond the models' stated range
    variable curvesupplies {0.90 1.10 1.30 1.50}
    variable curvetemps {-40 0 25 50 85 125}
    # the corner whose thresholds, grid and side states each process uses
    variable bases {typ typ_1p20V_25C slow slow_1p08V_125C fast fast_1p32V_m40C}
    variable study {}          ;# the running study, with its runs by supply and temperature
}

proc alcorn::inversion::supplies {} {
    variable first
    variable last
    variable step
    set count [expr {round(($last - $first) / $step)}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [format %.3f [expr {$first + $k * $step}]]
    }
    return $result
}

# BRACKETS
# Neighbouring supplies whose slopes differ in sign, in rising supply. A
# slope of exactly zero ends a bracket on that supply.
proc alcorn::inversion::brackets {supplies slopes source} {
    if {[llength $supplies] != [llength $slopes] || [llength $supplies] < 2} {
        alcorn::fail "$source: [llength $slopes] slopes for [llength $supplies] supplies"
    }
    foreach value [concat $supplies $slopes] {
        if {![string is double -strict $value]} {
            alcorn::fail "$source: '$value' is not a number"
        }
    }
    set result {}
    for {set k 0} {$k < [llength $supplies] - 1} {incr k} {
        lassign [lrange $supplies $k $k+1] low high
        lassign [lrange $slopes $k $k+1] below above
        if {$high <= $low} {
            alcorn::fail "$source: supplies do not rise at $low V"
        }
        if {$below != 0 && ($below < 0) != ($above < 0) || $below != 0 && $above == 0} {
            lappend result [list $low $high $below $above]
        }
    }
    return $result
}

# Bisection of a bracket {low high below above} to RESOLUTION volts, with
# SLOPE a command that gives the slope at a supply. Limited by count, so a
# slope that does not keep its sign on one side fails the arc.
proc alcorn::inversion::narrow {bracket slope resolution} {
    lassign $bracket low high below above
    # a bracket within rounding of the resolution needs no halving
    set steps [expr {max(0, int(ceil(log(($high - $low) / $resolution) / log(2) - 1e-9)))}]
    set runs 0
    for {set k 0} {$k < $steps} {incr k} {
        set middle [format %.4f [expr {($low + $high) / 2.0}]]
        set value [{*}$slope $middle]
        incr runs
        if {$value == 0} {
            return [list $middle $middle $value $value $runs]
        }
        if {($value < 0) == ($below < 0)} {
            set low $middle
            set below $value
        } else {
            set high $middle
            set above $value
        }
    }
    if {$high - $low > $resolution + 1e-9} {
        alcorn::fail "bracket $low to $high V is still wider than $resolution V after $steps halvings"
    }
    return [list $low $high $below $above $runs]
}

# RUNS
# The characterisation's delay decks at the centre entry of the tables,
# each run at one supply and temperature, giving every delay arc of the
# cell in the side states that the library uses (probed at the process's
# base corner).
proc alcorn::inversion::setup {cellname process} {
    variable bases
    if {![dict exists $bases $process]} {
        alcorn::usage "PROCESS must be typ, slow or fast, not '$process'"
    }
    set ctx [alcorn::char::context $cellname [dict get $bases $process]]
    set dir [alcorn::path build inversion $process $cellname]
    dict set ctx dir [file join $dir base]
    set cell [dict get $ctx cell]
    set probes {}
    foreach which {clear preset} {
        if {[dict get $cell $which] ne {}} {
            lappend probes {*}[alcorn::char::probejobs $ctx $which]
        }
    }
    alcorn::jobs::run $probes
    set chosen [expr {[dict get $cell clear] eq {} ? {} : [alcorn::char::slowest $ctx]}]
    lassign [dict get $ctx grids delay] slews loads
    set point [list [lindex $slews [expr {[llength $slews] / 2}]] [lindex $loads [expr {[llength $loads] / 2}]]]
    return [dict create ctx $ctx chosen $chosen point $point dir $dir runs {}]
}

# Delays in ns by arc (RELATED-PIN-EDGE) at SUPPLY and TEMP, each run once
proc alcorn::inversion::delays {supply temp} {
    variable study
    set key [list [format %.4f $supply] [format %g $temp]]
    if {![dict exists $study runs $key]} {
        set ctx [dict get $study ctx]
        dict set ctx vdd [format %.4f $supply]
        dict set ctx temp [format %g $temp]
        set folder [file join [dict get $study dir] [format v%.4f_t%g $supply $temp]]
        set point [dict get $study point]
        set values [dict get [alcorn::verify::direct $ctx [list $point] [dict get $study chosen] $folder] $point]
        dict set study runs $key [dict map {arc figures} $values {dict get $figures delay}]
    }
    return [dict get $study runs $key]
}

# Slope in ps/K between two temperatures
proc alcorn::inversion::slope {arc low high supply} {
    set cold [dict get [delays $supply $low] $arc]
    set warm [dict get [delays $supply $high] $arc]
    return [expr {1000.0 * ($warm - $cold) / ($high - $low)}]
}

# THE STUDY
# Per arc: the coarse slopes, every bracket narrowed, and beside each
# bracket the slopes at 25 C and the delays outside the models' range.
proc alcorn::inversion::study {cellname process {only {}} {curves {}}} {
    variable curvesupplies
    variable curvetemps
    variable cold
    variable hot
    variable resolution
    variable near
    variable outside
    variable study
    set study [setup $cellname $process]
    set supplies [supplies]
    foreach supply $supplies {
        delays $supply $cold
        delays $supply $hot
    }
    set arcs [lsort [dict keys [delays [lindex $supplies 0] $cold]]]
    foreach arc [concat $only $curves] {
        if {$arc ni $arcs} {
            alcorn::fail "$cellname: no delay arc $arc (arcs: [join $arcs {, }])"
        }
    }
    if {[llength $only] > 0} {
        set arcs $only
    }
    set result {}
    foreach arc $arcs {
        set slopes [lmap supply $supplies {slope $arc $cold $hot $supply}]
        set found {}
        set runs [expr {2 * [llength $supplies]}]
        foreach bracket [brackets $supplies $slopes "$cellname $process $arc"] {
            set narrowed [narrow $bracket [list alcorn::inversion::slope $arc $cold $hot] $resolution]
            lassign $narrowed low high below above steps
            incr runs [expr {2 * $steps}]
            set beside {}
            foreach supply [lsort -unique [list $low $high]] {
                dict set beside $supply slope25 [slope $arc {*}$near $supply]
                foreach temp $outside {
                    dict set beside $supply delay$temp [dict get [delays $supply $temp] $arc]
                }
                incr runs 4
            }
            lappend found [dict create low $low high $high below $below above $above beside $beside \
                coarse [lrange $bracket 0 1]]
        }
        dict set result $arc [dict create brackets $found runs $runs \
            ends [list [lindex $slopes 0] [lindex $slopes end]] \
            sweep [lmap supply $supplies value $slopes {list $supply $value}]]
    }
    # delay against temperature at a few supplies, for the plot
    set drawn {}
    foreach arc $curves {
        foreach supply $curvesupplies {
            dict set drawn $arc $supply [lmap temp $curvetemps {
                list $temp [dict get [delays $supply $temp] $arc]
            }]
        }
    }
    set path [file join [dict get $study dir] result.tcl]
    alcorn::writefile $path [dict create cell $cellname process $process point [dict get $study point] \
        chosen [dict get $study chosen] arcs $result curves $drawn]
    return $path
}

# REPORT ROWS
# One row per bracket, or one for an arc whose slope keeps its sign
proc alcorn::inversion::rows {result} {
    variable outside
    set rows {}
    set process [dict get $result process]
    set cellname [dict get $result cell]
    dict for {arc figures} [dict get $result arcs] {
        lassign [split $arc -] related pin edge
        set brackets [dict get $figures brackets]
        if {[llength $brackets] == 0} {
            lassign [dict get $figures ends] first last
            lappend rows [format "| %s | %s | %s to %s | %s | none: %+.4f ps/K at %.2f V, %+.4f ps/K at %.2f V | | | | %d |" \
                $process $cellname $related $pin $edge $first [lindex [supplies] 0] $last [lindex [supplies] end] [dict get $figures runs]]
            continue
        }
        foreach bracket $brackets {
            dict with bracket {}
            set at25 [lmap supply [dict keys $beside] {format %+.4f [dict get $beside $supply slope25]}]
            set extrapolated [lmap supply [dict keys $beside] {
                format "%.4f / %.4f" {*}[lmap temp $outside {dict get $beside $supply delay$temp}]
            }]
            lappend rows [format "| %s | %s | %s to %s | %s | %.4f to %.4f V | %+.4f, %+.4f | %s | %s | %d |" \
                $process $cellname $related $pin $edge $low $high $below $above [join $at25 {, }] [join $extrapolated {, }] \
                [dict get $figures runs]]
        }
    }
    return $rows
}

# The bracket of an arc in a committed report, for CI's rerun
proc alcorn::inversion::committed {text process cellname arc source} {
    lassign [split $arc -] related pin edge
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [lmap field [split $line |] {string trim $field}]
        if {[lrange $fields 1 4] eq [list $process $cellname "$related to $pin" $edge]} {
            if {![regexp {^([0-9.]+) to ([0-9.]+) V$} [lindex $fields 5] -> low high]} {
                alcorn::fail "$source:$number: no bracket in '[lindex $fields 5]'"
            }
            return [list $low $high]
        }
    }
    alcorn::fail "$source: no row of $process $cellname $arc"
}

# SECOND SIMULATION
# CLK to Q of a flip-flop from a deck of its own: the flip-flop is cleared,
# released, and clocked once with D high; Q rises. Nothing of the
# characterisation's decks is used.
proc alcorn::inversion::seconddeck {cellname netlist section supply temp slew load} {
    set cell [alcorn::cell::load $cellname]
    if {[dict get $cell group] ne "ff"} {
        alcorn::fail "$cellname: the second simulation times flip-flops only"
    }
    set ramp [expr {$slew * 1e9 / 0.6}]   ;# ns, full swing
    set nodes [lmap port [dict get $cell ports] {expr {$port in {VDD VSS} ? $port : [string tolower $port]}}]
    set clock [string tolower [dict get $cell clock]]
    set q [string tolower [lindex [dict get $cell outputs] 0]]
    set lines [list "* second simulation: $cellname CLK to Q rising at $supply V, $temp C" \
        ".lib [alcorn::pdk libs.tech ngspice models cornerMOSlv.lib] $section" \
        ".include $netlist" ".temp $temp" ".option [dict get [alcorn::config spice] options]" \
        "VVDD VDD 0 $supply" "VVSS VSS 0 0" \
        "X1 [join $nodes] $cellname" \
        "Vd [string tolower [dict get $cell data]] 0 $supply" \
        [format "Vr %s 0 PWL(0 0 1n 0 %.6gn %s)" [string tolower [dict get $cell clear]] [expr {1 + 0.02}] $supply] \
        [format "Vc %s 0 PWL(0 0 10n 0 %.6gn %s)" $clock [expr {10 + $ramp}] $supply] \
        "Cq $q 0 ${load}p" ".control" "tran 5p 16n" \
        [format "meas tran delay trig v(%s) val=%.6g rise=1 targ v(%s) val=%.6g rise=1" $clock [expr {$supply / 2.0}] $q [expr {$supply / 2.0}]] \
        {*}[alcorn::char::settle 16e-9] ".endc" ".end"]
    return "[join $lines \n]\n"
}

# Slopes in ps/K at each supply from the second deck: the secant from
# -40 C to 125 C, and its two halves at 25 C
proc alcorn::inversion::second {cellname process supplies slew load} {
    variable bases
    set ctx [alcorn::char::context $cellname [dict get $bases $process]]
    set dir [alcorn::path build inversion $process $cellname second]
    set dirs {}
    foreach supply $supplies {
        foreach temp {-40 25 125} {
            set deck [seconddeck $cellname [dict get $ctx netlist] [dict get $ctx section] $supply $temp $slew $load]
            lappend dirs [alcorn::char::batch [file join $dir [format v%.4f_t%g $supply $temp]] $deck]
        }
    }
    alcorn::jobs::run $dirs
    set result {}
    foreach supply $supplies {
        set delays [lmap temp {-40 25 125} {
            set run [file join $dir [format v%.4f_t%g $supply $temp]]
            expr {1e12 * [alcorn::char::figure [alcorn::char::figures $run] delay $run]}
        }]
        lassign $delays d1 d2 d3
        dict set result $supply [list [expr {($d3 - $d1) / 165.0}] [expr {($d2 - $d1) / 65.0}] [expr {($d3 - $d2) / 100.0}]]
    }
    return $result
}

# The second deck's secants at the two supplies of each coarse bracket
# must have the signs that the study gives below and above it.
proc alcorn::inversion::confirm {result arc} {
    if {![regexp {^[^-]+-[^-]+-rise$} $arc] || [lindex [split $arc -] 0] ne [dict get [alcorn::cell::load [dict get $result cell]] clock]} {
        alcorn::fail "$arc: the second simulation times the clock to Q rising only"
    }
    lassign [dict get $result point] slew load
    set lines {}
    foreach bracket [dict get $result arcs $arc brackets] {
        lassign [dict get $bracket coarse] low high
        set slopes [second [dict get $result cell] [dict get $result process] [list $low $high] [expr {$slew * 1e-9}] $load]
        set sweep [concat {*}[dict get $result arcs $arc sweep]]
        foreach supply [list $low $high] side {below above} {
            if {![dict exists $sweep $supply]} {
                alcorn::fail "$arc: no slope of the sweep at $supply V"
            }
            set claimed [dict get $sweep $supply]
            lassign [dict get $slopes $supply] secant cool warm
            if {($secant < 0) != ($claimed < 0) || $secant == 0} {
                alcorn::fail [format "%s %s: the second deck gives %+.4f ps/K at %s V, the study %+.4f ps/K %s its bracket" \
                    [dict get $result cell] $arc $secant $supply $claimed $side]
            }
            lappend lines [format "second deck at %s V: %+.4f ps/K from -40 C to 125 C (%+.4f below 25 C, %+.4f above), the study %+.4f ps/K %s its bracket" \
                $supply $secant $cool $warm $claimed $side]
        }
    }
    return $lines
}

# COMMANDS
proc alcorn::cmd::inversion {args} {
    if {[llength $args] < 2} {
        alcorn::usage
    }
    set args [lassign $args cellname process]
    set options [alcorn::options $args {arcs {} jobs 0 check {} second 0 curves {}}]
    if {[dict get $options second] ni {0 1}} {
        alcorn::usage "--second must be 0 or 1, not '[dict get $options second]'"
    }
    if {[dict get $options jobs] > 0} {
        set ::env(ALCORN_JOBS) [dict get $options jobs]
    }
    set path [alcorn::inversion::study $cellname $process [dict get $options arcs] [dict get $options curves]]
    set result [alcorn::readfile $path]
    foreach row [alcorn::inversion::rows $result] {
        puts $row
    }
    set check [dict get $options check]
    if {$check ne {}} {
        if {![file exists $check]} {
            alcorn::fail "$check: no report to check against"
        }
        set text [alcorn::readfile $check]
        dict for {arc figures} [dict get $result arcs] {
            set brackets [dict get $figures brackets]
            if {[llength $brackets] != 1} {
                alcorn::fail "$cellname $process $arc: [llength $brackets] brackets, the check takes an arc with one"
            }
            set expected [alcorn::inversion::committed $text $process $cellname $arc $check]
            set found [list [format %.4f [dict get [lindex $brackets 0] low]] [format %.4f [dict get [lindex $brackets 0] high]]]
            if {[lmap value $expected {format %.4f $value}] ne $found} {
                alcorn::fail "$cellname $process $arc: bracket $found V, the report gives $expected V"
            }
            puts "inversion $cellname $process $arc: bracket [join $found { to }] V as in $check"
        }
    }
    if {[dict get $options second]} {
        dict for {arc figures} [dict get $result arcs] {
            foreach line [alcorn::inversion::confirm $result $arc] {
                puts "inversion $cellname $process $arc: $line"
            }
        }
    }
}

# The report of every study under build/inversion
proc alcorn::cmd::inversions {args} {
    set options [alcorn::options $args {report {}}]
    set paths [lsort [glob -nocomplain [alcorn::path build inversion * * result.tcl]]]
    if {[llength $paths] == 0} {
        alcorn::fail "[alcorn::path build inversion]: no study has run"
    }
    set rows {}
    set minutes 0.0
    set supplies [list "process,cell,arc,low,high"]
    set drawn [list "cell,arc,supply,temperature,delay"]
    foreach process {typ slow fast} {
        foreach path $paths {
            set result [alcorn::readfile $path]
            if {[dict get $result process] ne $process} continue
            lappend rows {*}[alcorn::inversion::rows $result]
            dict for {arc figures} [dict get $result arcs] {
                foreach bracket [dict get $figures brackets] {
                    lappend supplies [join [list $process [dict get $result cell] $arc [dict get $bracket low] [dict get $bracket high]] ,]
                }
            }
            if {[dict exists $result curves]} {
                dict for {arc bysupply} [dict get $result curves] {
                    dict for {supply points} $bysupply {
                        foreach point $points {
                            lappend drawn [join [list [dict get $result cell] $arc $supply {*}$point] ,]
                        }
                    }
                }
            }
            dict for {part value} [alcorn::char::cpu [file dirname $path]] {
                set minutes [expr {$minutes + $value}]
            }
        }
    }
    set lines [list "# Temperature inversion" "" \
        [format "Written by 'bin/alcorn inversions' from the runs of 'bin/alcorn inversion CELL PROCESS' under build/inversion, %.1f core-minutes in all. For every delay arc, at the entry of its table with index n/2 in each vector, counting from 0 (the seventh of the twelve slews and the fifth of the nine loads), and in the side states the library uses, the slope of the delay over temperature is the secant between -40 C and 125 C. A sweep from 0.80 V to 1.65 V in 50 mV steps finds where it changes sign, and bisection narrows each bracket to 5 mV. The slope at 25 C comes from runs at 15 C and 35 C. The delays at -55 C and 150 C lie outside the models' stated range of -40 C to 125 C and are extrapolations; they appear in no library. Runs counts the transients behind each arc, one per supply and temperature." $minutes] "" \
        "| process | cell | arc | output edge | inversion supply | slope below, above (ps/K) | slope at 25 C (ps/K) | delay at -55 C / 150 C, extrapolated (ns) | runs |" \
        "|---|---|---|---|---|---|---|---|---|" {*}$rows]
    alcorn::report [alcorn::path build inversion report.md] [dict get $options report] "[join $lines \n]\n"
    alcorn::writefile [alcorn::path build inversion supplies.csv] "[join $supplies \n]\n"
    alcorn::writefile [alcorn::path build inversion curves.csv] "[join $drawn \n]\n"
}
