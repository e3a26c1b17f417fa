source [file join [file dirname [info script]] helpers.tcl]
set globals [info globals]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set corner typ_1p20V_25C
set vdd 1.2
set fast 18.6e-12           ;# s, slew of the reset release and the preparing rise
set libertyfile [alcorn::path liberty sg13g2_alcorn_$corner.lib]
set netlist [file join $casedir rest sg13g2_dfrbp_2.spice]
set cell [alcorn::cell::load sg13g2_dfrbp_2]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-otheroutput-[pid]]
file delete -force $scratch
file mkdir $scratch

# TESTBENCH
# The preparing rise comes while RESET_B still holds the flop clear, so
# it stores nothing although D is high, and Q is 0 at the measured edge.
set template {* sg13g2_dfrbp_2 clock to Q, Q_N @SIDE@
.lib @MODELS@ mos_tt
.include @NETLIST@
.temp 25
.option @OPTIONS@
VVDD VDD 0 @VDD@
VVSS VSS 0 0
X1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2
VCLK CLK 0 PWL(@CLOCK@)
VD D 0 @VDD@
VRESET_B RESET_B 0 PWL(@RESET@)
CQ Q 0 @LOAD@
@SIDELOAD@
.control
tran 1e-12 @STOP@ 0 @MAXSTEP@
meas tran qpeak max v(q) from=@RELEASED@ to=@START@
meas tran delay trig v(clk) val=@HALF@ rise=1 td=@START@ targ v(q) val=@HALF@ rise=1 td=@START@
.endc
.end
}

proc seconds {value} {
    return [format %.6g $value]
}

# Deck for a slew in ns and a load in pF, Q_N open or loaded like Q
proc deck {slew load side} {
    global template vdd fast netlist
    set spice [alcorn::config spice]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set fastramp [expr {$fast / 0.6}]
    set released [expr {0.1e-9 + $fastramp}]
    set fall 1e-9
    set start [expr {$fall + $ramp + 5e-9}]
    set stop [expr {$start + $ramp + 5e-9}]
    set clock [list 0 0 20e-12 0 [seconds [expr {20e-12 + $fastramp}]] $vdd \
        $fall $vdd [seconds [expr {$fall + $ramp}]] 0 \
        [seconds $start] 0 [seconds [expr {$start + $ramp}]] $vdd]
    set capacitance [seconds [expr {$load * 1e-12}]]
    return [string map [list \
        @SIDE@ $side \
        @MODELS@ [alcorn::pdk libs.tech ngspice models cornerMOSlv.lib] \
        @NETLIST@ $netlist \
        @OPTIONS@ [dict get $spice options] \
        @VDD@ $vdd \
        @CLOCK@ [join $clock] \
        @RESET@ [join [list 0 0 0.1e-9 0 [seconds $released] $vdd]] \
        @LOAD@ $capacitance \
        @SIDELOAD@ [expr {$side eq "loaded" ? "CQ_N Q_N 0 $capacitance" : ""}] \
        @STOP@ [seconds $stop] \
        @MAXSTEP@ [dict get $spice maxstep] \
        @RELEASED@ [seconds $released] \
        @START@ [seconds $start] \
        @HALF@ [expr {$vdd / 2}]] $template]
}

# One measure of an ngspice log, which must be there exactly once
proc measured {text name path} {
    set values [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)" $text]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        alcorn::fail "$path: no single value of $name:\n[string range $text end-1500 end]"
    }
    return [lindex $values 1]
}

# CLK to Q in ns from a batch run in DIR
proc simulate {dir slew load side} {
    global vdd
    file mkdir $dir
    alcorn::writefile [file join $dir deck.sp] [deck $slew $load $side]
    alcorn::session::spiceinit $dir
    set log [file join $dir out.txt]
    catch {exec sh -c "cd '$dir' && ngspice -b deck.sp > out.txt 2>&1"}
    set text [alcorn::readfile $log]

    # a Q that moved before the measured edge means the history is wrong
    set peak [measured $text qpeak $log]
    if {$peak > 0.1 * $vdd} {
        alcorn::fail "$log: Q reached $peak V before the measured edge"
    }
    return [expr {1e9 * [measured $text delay $log]}]
}

# CLK to Q rise of the library at a point, as OpenSTA reads it
proc libraryvalue {slew load dir} {
    global libertyfile cell
    set arcs [lmap arc [dict get $cell arcs] {
        expr {[dict get $arc type] eq "rising_edge" && [dict get $arc pin] eq "Q" ? $arc : [continue]}
    }]
    set point [list $slew $load]
    set model [alcorn::verify::modelvalues $libertyfile $cell [list $point] $arcs $dir]
    if {![dict exists $model $point CLK-Q-rise delay]} {
        alcorn::fail "[file join $dir dcalc.log]: no CLK to Q rise at $point"
    }
    return [dict get $model $point CLK-Q-rise delay]
}

# Simulations and library value at one point, in ns
proc pointvalues {slew load dir} {
    return [dict create \
        open [simulate [file join $dir open] $slew $load open] \
        loaded [simulate [file join $dir loaded] $slew $load loaded] \
        library [libraryvalue $slew $load $dir]]
}

proc percent {value reference} {
    return [format %+.2f [expr {100.0 * ($value - $reference) / $reference}]]
}

proc summary {values} {
    dict with values {
        return [format "library %.1f ps, Q_N open %.1f ps (%s %%), Q_N loaded %.1f ps (%s %%)" \
            [expr {1e3 * $library}] [expr {1e3 * $open}] [percent $library $open] \
            [expr {1e3 * $loaded}] [percent $library $loaded]]
    }
}

# LIBERTY TEXT
# Index of the brace that closes the one at OPEN
proc closing {text open} {
    set depth 0
    set at $open
    while {[regexp -start $at -indices {[{}]} $text where]} {
        set at [lindex $where 0]
        incr depth [expr {[string index $text $at] eq "\{" ? 1 : -1}]
        if {$depth == 0} {
            return $at
        }
        incr at
    }
    alcorn::fail "a Liberty group is not closed"
}

# Groups KIND (NAME) { ... } in TEXT as a list of name and body
proc groups {text kind} {
    set result {}
    set pattern [format {\m%s\s*\(\s*"?([^")]*)"?\s*\)\s*\{} $kind]
    foreach {whole name} [regexp -all -inline -indices $pattern $text] {
        set open [lindex $whole 1]
        lappend result [string range $text {*}$name] [string range $text $open+1 [closing $text $open]-1]
    }
    return $result
}

proc only {text kind name source} {
    set bodies [lmap {found body} [groups $text $kind] {expr {$found eq $name ? $body : [continue]}}]
    if {[llength $bodies] != 1} {
        alcorn::fail "$source: [llength $bodies] groups $kind ($name)"
    }
    return [lindex $bodies 0]
}

proc numbers {text name source} {
    set result {}
    foreach {whole row} [regexp -all -inline {"([^"]*)"} $text] {
        set values [split [string map {" " ""} $row] ,]
        foreach value $values {
            if {![string is double -strict $value]} {
                alcorn::fail "$source: '$value' in $name is not a number"
            }
        }
        lappend result $values
    }
    if {[llength $result] == 0} {
        alcorn::fail "$source: $name holds no numbers"
    }
    return $result
}

# Slew, load and value of the CLK to Q cell_rise table of sg13g2_dfrbp_2
# at ROW and COLUMN, from the library text
proc gridentry {path row column} {
    set text [alcorn::readfile $path]
    set pin [only [only $text cell sg13g2_dfrbp_2 $path] pin Q $path]
    set timings [lmap {name body} [groups $pin timing] {
        expr {[regexp {related_pin\s*:\s*"?CLK"?\s*;} $body] && [regexp {timing_type\s*:\s*rising_edge\s*;} $body] ? $body : [continue]}
    }]
    if {[llength $timings] != 1} {
        alcorn::fail "$path: [llength $timings] rising_edge groups from CLK on pin Q"
    }
    lassign [groups [lindex $timings 0] cell_rise] template table
    if {$table eq {}} {
        alcorn::fail "$path: no cell_rise from CLK on pin Q"
    }

    # the table may carry its own indices, else its template's hold them
    set indices {}
    foreach axis {index_1 index_2} {
        if {![regexp "$axis\\s*\\((\[^)\]*)\\)" $table -> list]} {
            set header [only $text lu_table_template $template $path]
            if {![regexp "$axis\\s*\\((\[^)\]*)\\)" $header -> list]} {
                alcorn::fail "$path: template $template has no $axis"
            }
        }
        lappend indices [lindex [numbers $list $axis $path] 0]
    }
    if {![regexp {values\s*\(([^)]*)\)} $table -> list]} {
        alcorn::fail "$path: cell_rise from CLK on pin Q has no values"
    }
    set values [numbers $list values $path]
    lassign $indices slews loads
    if {[llength $values] != [llength $slews] || [llength [lindex $values 0]] != [llength $loads]
        || $row >= [llength $slews] || $column >= [llength $loads]} {
        alcorn::fail "$path: cell_rise from CLK on pin Q is not [llength $slews] by [llength $loads] or lacks row $row, column $column"
    }
    return [list [lindex $slews $row] [lindex $loads $column] [lindex $values $row $column]]
}

# CACHED FIGURES
# The input tests and the comparisons share one set of runs per case.
# Missing tools or garbled logs must fail the input tests, which are never
# listed in tests/misses, so a listed comparison cannot hide them.
set cache {}

proc unseenfigures {} {
    global cache scratch
    if {![dict exists $cache unseen]} {
        dict set cache unseen [pointvalues 0.05 0.05 [file join $scratch unseen]]
    }
    return [dict get $cache unseen]
}

proc gridfigures {} {
    global cache scratch libertyfile
    if {![dict exists $cache grid]} {
        lassign [gridentry $libertyfile 4 4] slew load value
        set values [pointvalues $slew $load [file join $scratch grid]]
        dict set values table $value
        dict set cache grid $values
    }
    return [dict get $cache grid]
}

# UNSEEN POINT
test otheroutput-1 {at 0.05 ns and 0.05 pF both runs and OpenSTA give a value, and a loaded Q_N is faster} -body {
    set values [unseenfigures]
    expr {[dict get $values loaded] < [dict get $values open]}
} -result 1

test otheroutput-2 {at 0.05 ns and 0.05 pF the library is within 5 % or 2 ps of the run with Q_N open} -body {
    set values [unseenfigures]
    lassign [alcorn::verify::worst [list [list {0.05 0.05} [dict get $values library] [dict get $values open]]]] \
        label model direct ratio
    expr {$ratio <= 1 ? "within" : [summary $values]}
} -result within

# GRID ENTRY
# Row 4 and column 4 of the table, so OpenSTA does not interpolate. Both
# tolerances are 0.5 % of the run with Q_N open, and the two runs must
# lie more than twice that apart for the test to tell them apart.
test otheroutput-3 {at a grid entry OpenSTA reads the table value and the two runs lie more than 1 % apart} -body {
    set values [gridfigures]
    set problems {}
    dict with values {
        if {abs($library - $table) > 1e-6} {
            lappend problems "OpenSTA reads $library ns where the table holds $table ns"
        }
        if {$open - $loaded <= 0.01 * $open} {
            lappend problems "Q_N open $open ns and loaded $loaded ns lie within 1 %"
        }
    }
    set problems
} -result {}

test otheroutput-4 {at a grid entry the library matches the run with Q_N open and not the one with Q_N loaded} -body {
    set values [gridfigures]
    dict with values {
        set tolerance [expr {0.005 * $open}]
        set matches [expr {abs($library - $open) <= $tolerance}]
        set differs [expr {abs($library - $loaded) > abs($open - $loaded) - $tolerance}]
    }
    expr {$matches && $differs ? "Q_N open" : [summary $values]}
} -result {Q_N open}

# CLEANUP
foreach name {seconds deck measured simulate libraryvalue pointvalues percent summary closing groups only numbers gridentry unseenfigures gridfigures} {
    rename $name {}
}
file delete -force $scratch
apply {{keep} {
    foreach name [info globals] {
        if {$name ni $keep} {
            unset ::$name
        }
    }
}} $globals
cleanupTests
