source [file join [file dirname [info script]] helpers.tcl]
set globals [info globals]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-liberty-[pid]]
file delete -force $scratch
file mkdir $scratch
set repository $alcorn::root
set cell [alcorn::cell::load sg13g2_dfrbp_1]
set spec [alcorn::corners::spec typ_1p50V_25C]

source [file join $casedir liberty tables.tcl]

proc written {{changes {}} {result {}}} {
    if {$result eq {}} {
        set result [results]
    }
    alcorn::liberty::cell $result [alcorn::liberty::scales [dict merge $::spec $changes]]
}

# Timing groups of a written cell: pin, related pin, type and the first
# entry of every table
proc timings {text} {
    set result {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^    pin \((\S+)\) \{} $line -> pin]} continue
        if {$line eq "      timing () \{"} {
            set inside 1
            set entry [dict create pin $pin]
        } elseif {$inside && $line eq "      \}"} {
            lappend result $entry
            set inside 0
        } elseif {$inside} {
            regexp {^        related_pin : "(\S+)";} $line -> related
            if {[regexp {^        timing_type : (\S+);} $line -> type]} {
                dict set entry related $related
                dict set entry type $type
            }
            regexp {^        (\w+) \(\S+\) \{$} $line -> group
            if {[regexp {^          values \("([^,"]+)} $line -> first]} {
                dict set entry $group $first
            }
        }
    }
    return $result
}

proc attribute {text pin name} {
    set start [string first "    pin ($pin) \{" $text]
    if {$start < 0 || ![regexp "\n      $name : (\[^;\]+);" [string range $text $start end] -> value]} {
        error "no $name on pin $pin"
    }
    return $value
}

# First entry of the first table of a group kind under a pin
proc entry {text pin group} {
    set start [string first "    pin ($pin) \{" $text]
    set pattern [string map [list GROUP $group] {\n        GROUP \(\S+\) \{\n          values \("([^,"]+)}]
    if {$start < 0 || ![regexp $pattern [string range $text $start end] -> value]} {
        error "no $group table on pin $pin"
    }
    return $value
}

# OPENSTA
test sta-1 {OpenSTA reads the library without a warning} -body {
    set path [file join $scratch small.lib]
    alcorn::writefile $path [alcorn::liberty::library typ_1p50V_25C [list [results]]]
    set script [file join $scratch read.tcl]
    alcorn::writefile $script [join [list \
        [list read_liberty $path] \
        {puts [lsort [lmap pin [get_lib_pins sg13g2_alcorn_typ_1p50V_25C/sg13g2_dfrbp_1/*] {get_name $pin}]]} \
        exit] \n]
    exec sta -no_splash $script 2>@1
} -result {CLK D IQ IQN Q Q_N RESET_B}

test when-1 {every when names only pins of the cell} -body {
    set library [alcorn::liberty::library typ_1p50V_25C [list [results]]]
    set pins {CLK D RESET_B Q Q_N}
    set strings [regexp -all -inline {when : "[^"]*"} $library]
    set strange {}
    foreach found $strings {
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [string range $found 6 end]] {
            if {$name ni $pins} {
                lappend strange $found
            }
        }
    }
    list [llength $strings] $strange
} -result {28 {}}

test when-2 {a state with the stored value names Q} -body {
    alcorn::liberty::when {CLK 1 D 0 RESET_B 1 IQ 1} $cell
} -result {CLK&!D&RESET_B&Q}

# ARCS
test arcs-1 {each delay table lands under its own arc and edge} -body {
    lmap timing [timings [written]] {
        expr {[dict get $timing type] in {rising_edge clear preset} ? $timing : [continue]}
    }
} -result {{pin Q related CLK type rising_edge cell_rise 0.61 rise_transition 0.71 cell_fall 0.62 fall_transition 0.72} {pin Q related RESET_B type clear cell_fall 0.81 fall_transition 0.91} {pin Q_N related CLK type rising_edge cell_rise 0.63 rise_transition 0.73 cell_fall 0.64 fall_transition 0.74} {pin Q_N related RESET_B type preset cell_rise 0.82 rise_transition 0.92}}

test arcs-2 {each constraint and pulse table lands under its own check and edge} -body {
    lmap timing [timings [written]] {
        expr {[dict get $timing type] in {rising_edge clear preset} ? [continue] : $timing}
    }
} -result {{pin CLK related CLK type min_pulse_width rise_constraint 0.51 fall_constraint 0.52} {pin D related CLK type setup_rising rise_constraint 0.11 fall_constraint 0.12} {pin D related CLK type hold_rising rise_constraint 0.21 fall_constraint 0.22} {pin RESET_B related CLK type recovery_rising rise_constraint 0.31} {pin RESET_B related CLK type removal_rising rise_constraint 0.41} {pin RESET_B related RESET_B type min_pulse_width fall_constraint 0.53}}

# UNITS
test units-1 {a delay of 0.61 ns is written as is with 1ns} -body {
    entry [written] Q cell_rise
} -result 0.61

test units-2 {a delay of 0.61 ns is 610 with 1ps} -body {
    entry [written {time_unit 1ps}] Q cell_rise
} -result 610

test units-3 {pin capacitance, load limit and energy in pF and pJ become fF and fJ} -body {
    set library [written {capacitive_load_unit {1 ff}}]
    list [attribute $library CLK capacitance] [attribute $library CLK rise_capacitance] \
        [attribute $library Q max_capacitance] [entry $library Q rise_power]
} -result {4.6 4.5 300 10.1}

test units-4 {pF to pF leaves the values} -body {
    set library [written]
    list [attribute $library CLK capacitance] [attribute $library Q max_capacitance] [entry $library Q rise_power]
} -result {0.0046 0.3 0.0101}

# By hand: 1000 pW to 12000 pW in steps of 1000 pW give a mean of 6500 pW
test units-5 {leakage in pW becomes nW, and the cell value is the mean over the states} -body {
    set library [written {leakage_power_unit 1nW}]
    list [lindex [regexp -inline {cell_leakage_power : [^;]+} $library] 0] [lindex [regexp -all -inline {value : [^;]+} $library] 0]
} -result {{cell_leakage_power : 6.5} {value : 1}}

proc header {attribute value} {
    set kit [alcorn::pdk libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p50V_25C.lib]
    set lines {}
    set number 0
    set line 0
    foreach text [split [alcorn::readfile $kit] \n] {
        incr number
        if {[regexp {^\s*cell\s*\(} $text]} break
        if {[regsub "^(\\s*$attribute\\s*:\\s*)\[^;\]*;" $text "\\1\"$value\";" text]} {
            set line $number
        }
        lappend lines $text
    }
    set path [file join $::scratch header sg13g2_stdcell_typ_1p50V_25C.lib]
    alcorn::writefile $path "[join $lines \n]\n\}\n"
    return [list $path $line]
}

test units-6 {a time unit the writer does not know names the file and line} -body {
    lassign [header time_unit 10ps] path line
    set values [dict merge [alcorn::corners::header $path] [list source $path]]
    set message [flowerror {alcorn::liberty::scales $values}]
    list [string match "$path:$line: *" $message] [string match "*10ps*" $message]
} -result {1 1}

test units-7 {the prefixes the writer knows, and one just past them} -body {
    list [alcorn::liberty::unit 1fs time] [alcorn::liberty::unit 1ms time] [alcorn::liberty::unit \"1pW\" power] \
        [flowerror {alcorn::liberty::unit 1as time}]
} -result {1e-15 1e-3 1e-12 {unit '1as' is not a time unit that the writer knows}}

# CAPACITANCE
test capacitance-1 {the pin capacitance is the larger of rise and fall, rise larger} -body {
    set library [written {} [results {CLK {rise 0.0047 fall 0.0046} D {rise 0.0031 fall 0.003} RESET_B {rise 0.006 fall 0.0062}}]]
    attribute $library CLK capacitance
} -result 0.0047

test capacitance-2 {the pin capacitance is the larger of rise and fall, fall larger} -body {
    set library [written {} [results {CLK {rise 0.0045 fall 0.0046} D {rise 0.0031 fall 0.003} RESET_B {rise 0.006 fall 0.0062}}]]
    list [attribute $library CLK capacitance] [attribute $library D capacitance] [attribute $library RESET_B capacitance]
} -result {0.0046 0.0031 0.0062}

# COMMAND
test command-1 {tables missing for a cell name the file} -body {
    flowerror {alcorn::cmd::liberty typ_1p50V_25C --cells nocell --output [file join $scratch none.lib]}
} -result "[alcorn::path build char typ_1p50V_25C nocell tables.tcl]: no result tables for nocell at typ_1p50V_25C"

test command-2 {the command writes the library from the tables file} -setup {
    set alcorn::root [file join $scratch root]
    file mkdir $alcorn::root
    file link -symbolic [file join $alcorn::root cells] [file join $repository cells]
    alcorn::writefile [alcorn::path build char typ_1p50V_25C sg13g2_dfrbp_1 tables.tcl] [results]
} -body {
    set path [file join $scratch command.lib]
    alcorn::cmd::liberty typ_1p50V_25C --cells sg13g2_dfrbp_1 --output $path
    llength [regexp -all -inline {\n  cell \(sg13g2_dfrbp_1\) \{} [alcorn::readfile $path]]
} -cleanup {
    set alcorn::root $repository
} -output "liberty typ_1p50V_25C: 1 cells in [file join $scratch command.lib]\n" -result 1

# LEFT OUT
test leaveout-1 {left-out check types are not written and say so} -body {
    set text [alcorn::liberty::cell [results] [alcorn::liberty::scales $spec] {setup_rising hold_rising}]
    list [regexp -all {timing_type : setup_rising;} $text] [regexp -all {timing_type : hold_rising;} $text] \
        [regexp -all {timing_type : recovery_rising;} $text] [regexp -all {/\* setup_rising to CLK left out} $text]
} -result {0 0 1 1}

test leaveout-2 {nothing left out writes every check} -body {
    set text [alcorn::liberty::cell [results] [alcorn::liberty::scales $spec]]
    list [regexp -all {timing_type : setup_rising;} $text] [regexp -all {left out} $text]
} -result {1 0}

test leaveout-3 {a type that is no check of the cells fails} -body {
    flowerror {alcorn::cmd::liberty typ_1p50V_25C --cells sg13g2_dfrbp_1 --leave-out {setup_rising rising_edge}}
} -result {--leave-out: 'rising_edge' is no timing type or constraint table of the cells}

test leaveout-4 {a left-out table drops its edge only, and both edges drop the group} -body {
    set one [alcorn::liberty::cell [results] [alcorn::liberty::scales $spec] {hold_rise}]
    set both [alcorn::liberty::cell [results] [alcorn::liberty::scales $spec] {hold_rise hold_fall}]
    set group {timing_type : hold_rising;(?:\s*/\*[^*]*\*/)?\s*(rise|fall)_constraint}
    list [lindex [regexp -inline $group $one] 1] [regexp -all {/\* hold_rise left out} $one] \
        [regexp -all {timing_type : hold_rising;} $both] [regexp -all {/\* hold_rising to CLK left out} $both]
} -result {fall 1 0 1}

# CLEANUP
foreach name {square results written timings attribute entry header} {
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
