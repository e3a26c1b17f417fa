source [file join [file dirname [info script]] helpers.tcl]
source [file join $casedir char support.tcl]
set globals [info globals]

set scratch [chartest::scratch power]
set cell [alcorn::cell::load sg13g2_dfrbp_1]
set inputs {CLK D RESET_B}

# Levels of the inputs from 2.5 ns on and the value stored by then: a
# clock rise stores D unless RESET_B is low, and a low RESET_B clears.
proc reached {ctx state} {
    set prepared [alcorn::power::prepare $ctx $state]
    foreach name $::inputs {
        lassign [dict get $prepared $name] start edges
        set waves($name) [chartest::points [alcorn::char::pwl $name $name $start $edges 1.5] $name]
    }
    set stored 0
    foreach crossing [chartest::crossings $waves(CLK) 0.75] {
        lassign $crossing time edge
        if {$edge eq "rise" && [chartest::at $waves(RESET_B) $time] > 0.75} {
            set stored [expr {[chartest::at $waves(D) $time] > 0.75}]
        }
    }
    if {[chartest::at $waves(RESET_B) 2.5e-9] < 0.75} {
        set stored 0
    }
    set result {}
    foreach name $::inputs {
        if {[dict exists $state $name]} {
            dict set result $name [expr {[chartest::at $waves($name) 2.5e-9] > 0.75}]
            if {[lindex $waves($name) end-1] > 2.5e-9} {
                dict set result $name moves
            }
        }
    }
    dict set result IQ $stored
    return $result
}

# STATES
test prepare-1 {every leakage state is reached by 2.5 ns} -body {
    set ctx [chartest::context $scratch]
    lmap state [dict get $cell states] {
        set reached [reached $ctx $state]
        expr {$reached eq $state ? [continue] : [list $state $reached]}
    }
} -result {}

test prepare-2 {every quiet state of every input is reached by 2.5 ns} -body {
    set ctx [chartest::context $scratch]
    set wrong {}
    foreach pin $inputs {
        foreach state [alcorn::power::quiet $cell $pin] {
            set reached [reached $ctx $state]
            if {$reached ne $state} {
                lappend wrong $pin $state $reached
            }
        }
    }
    set wrong
} -result {}

# PASSIVE EDGES ON A KNOWN CELL
# power.spice hangs 3 fF on CLK, 2 fF and 10 Mohm on D, 5 fF from RESET_B
# to VDD and 1 Mohm across the supply. By hand: CLK 0.003 pF and no
# energy once the 1.5 uA of the supply resistor is taken off; RESET_B
# 0.005 pF, and each RESET_B rise pushes 7.5 fC back into VDD, so
# -1.5 V * 7.5 fC = -0.01125 pJ, and each fall draws +0.01125 pJ.
set known [file join $casedir char power.spice]

proc passive {} {
    global passive
    if {![info exists passive]} {
        set ctx [chartest::context [file join $::scratch passive] $::known]
        alcorn::jobs::run [alcorn::power::passivejobs $ctx] 2
        set passive [alcorn::power::passiveresults $ctx]
    }
    return $passive
}

proc energies {result pin} {
    set values {}
    dict for {state edges} [dict get $result $pin energy] {
        foreach edge {rise fall} {
            lappend values [lindex [dict get $edges $edge] 0]
        }
    }
    return $values
}

# Entries more than 2 % off the hand value, as {pin edge value}
proc off {values expected} {
    lmap {name value} $values {
        expr {abs($value / $expected - 1) <= 0.02 ? [continue] : [list {*}$name [format %.4g $value]]}
    }
}

test passive-1 {charge over swing gives the capacitor on CLK and RESET_B within 2 %} -body {
    set result [passive]
    concat [off [dict get $result CLK capacitance] 0.003] \
        [off [dict get $result RESET_B capacitance] 0.005]
} -result {}

test passive-2 {CLK edges draw no energy beyond the static current} -body {
    lsort -unique [lmap value [energies [passive] CLK] {expr {abs($value) < 1e-5}}]
} -result 1

test passive-3 {RESET_B edges move 5 fF times VDD squared within 2 %} -body {
    set wrong {}
    dict for {state edges} [dict get [passive] RESET_B energy] {
        lappend wrong {*}[off [list "rise [alcorn::power::statename $state]" [lindex [dict get $edges rise] 0]] -0.01125]
        lappend wrong {*}[off [list "fall [alcorn::power::statename $state]" [lindex [dict get $edges fall] 0]] 0.01125]
    }
    set wrong
} -result {}

test passive-4 {a RESET_B rise gives energy back and its fall draws it} -body {
    lsort -unique [lmap edges [dict values [dict get [passive] RESET_B energy]] {
        list [expr {[lindex [dict get $edges rise] 0] < 0}] [expr {[lindex [dict get $edges fall] 0] > 0}]
    }]
} -result {{1 1}}

# CAPACITANCE MAXIMUM
# Made-up outputs in which one state of CLK carries 3 fF and the others 2 fF
proc outputs {dir heavy} {
    set ctx [chartest::context $dir]
    foreach pin $::inputs {
        set index 0
        foreach state [alcorn::power::quiet $::cell $pin] {
            set charge [expr {$pin eq "CLK" && $index == $heavy ? 4.5e-15 : 3e-15}]
            set figures {}
            foreach edge {rise fall} sign {- {}} {
                dict set figures e_${edge}_0 0
                dict set figures s_${edge}_0 0
                dict set figures q_${edge}_0 $sign$charge
            }
            chartest::output [file join $dir passive $pin [alcorn::power::statename $state]] $figures
            incr index
        }
    }
    dict map {edge value} [dict get [alcorn::power::passiveresults $ctx] CLK capacitance] {format %.4g $value}
}

test capacitance-1 {the largest over the states, in the first state} -body {
    outputs [file join $scratch first] 0
} -result {rise 0.003 fall 0.003}

test capacitance-2 {the largest over the states, in the last state} -body {
    outputs [file join $scratch last] 3
} -result {rise 0.003 fall 0.003}

# LEAKAGE
# power.spice by hand: 1.5 V^2 / 1 Mohm = 2.25e6 pW from the supply, and
# 1.5 V^2 / 10 Mohm = 2.25e5 pW more from D when D is high.
test leakage-1 {the known cell's leakage per state} -body {
    set ctx [chartest::context [file join $scratch leakage] $known]
    alcorn::jobs::run [list [alcorn::power::leakagejob $ctx]] 1
    set wrong {}
    foreach {state value} [alcorn::power::leakageresults $ctx] {
        set expected [expr {[dict get $state D] ? 2.475e6 : 2.25e6}]
        if {abs($value - $expected) > 1e-4 * $expected} {
            lappend wrong $state $value
        }
    }
    list [llength [dict get $cell states]] $wrong
} -result {12 {}}

# By hand, in pW: 1.5 V * 1 nA into VDD, 1.5 V * 2 pA into CLK, 1.5 V *
# 3 pA out of D, and RESET_B at 0 V: 1500 + 3 - 4.5 = 1498.5
test leakage-2 {leakage as the sum of V times I against a hand calculation} -body {
    set dir [file join $scratch sum]
    set figures {}
    set index 0
    foreach state [dict get $cell states] {
        foreach name {VDD CLK D RESET_B} current {-1e-9 -2e-12 3e-12 -4e-12} voltage {1.5 1.5 1.5 0} {
            dict set figures i_${name}_$index [expr {$index ? 0 : $current}]
            dict set figures v_${name}_$index $voltage
        }
        incr index
    }
    chartest::output [file join $dir leakage] $figures
    format %.6g [lindex [alcorn::power::leakageresults [chartest::context $dir]] 1]
} -result 1498.5

# CLEANUP
foreach name {reached passive energies off outputs} {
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
cleanupTests
