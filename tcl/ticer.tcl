namespace eval alcorn::ticer {}

# Tau in seconds, from a SPICE number such as 0.1p
proc alcorn::ticer::tau {text} {
    if {[catch {alcorn::number $text} value]} {
        alcorn::fail "tau: $value"
    }
    if {$value <= 0} {
        alcorn::fail "tau: '$text' is not a time above zero"
    }
    return $value
}

# The label of a tau in folder names and headers, in picoseconds (0.1p)
proc alcorn::ticer::label {tau} {
    return [format %gp [expr {$tau * 1e12}]]
}

# NETWORK
# Conductances and capacitances as symmetric dicts node -> node -> value.
# Ports, device terminals and the ground node are fixed; every other
# node of a resistor or capacitor is inner and may be eliminated.
proc alcorn::ticer::network {netlist} {
    set source [dict get $netlist source]
    set fixed [dict create 0 1]
    foreach port [dict get $netlist ports] {
        dict set fixed $port 1
    }
    set conductance {}
    set capacitance {}
    set inner {}
    foreach element [dict get $netlist elements] {
        set kind [dict get $element kind]
        set nodes [dict get $element nodes]
        if {$kind in {X M}} {
            foreach node $nodes {
                dict set fixed $node 1
            }
            continue
        }
        lassign $nodes first second
        foreach node $nodes {
            dict set inner $node 1
        }
        if {$first eq $second} continue
        set value [dict get $element value]
        set where "$source:[dict get $element line]"
        if {$kind eq "R"} {
            if {$value <= 0} {
                alcorn::fail "$where: [dict get $element name] has no positive resistance"
            }
            add conductance $first $second [expr {1.0 / $value}]
        } else {
            if {$value < 0} {
                alcorn::fail "$where: [dict get $element name] has a negative capacitance"
            }
            add capacitance $first $second $value
        }
    }
    foreach node [dict keys $fixed] {
        dict unset inner $node
    }
    return [dict create conductance $conductance capacitance $capacitance \
        inner [lsort [dict keys $inner]]]
}

proc alcorn::ticer::add {variable first second value} {
    upvar 1 $variable graph
    foreach {one other} [list $first $second $second $first] {
        set sum $value
        if {[dict exists $graph $one $other]} {
            set sum [expr {$sum + [dict get $graph $one $other]}]
        }
        dict set graph $one $other $sum
    }
}

proc alcorn::ticer::total {graph node} {
    set sum 0.0
    if {[dict exists $graph $node]} {
        foreach value [dict values [dict get $graph $node]] {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# Time constant of a node: all its capacitance over the sum of its
# conductances, or Inf where no resistor reaches it
proc alcorn::ticer::constant {network node} {
    set conductance [total [dict get $network conductance] $node]
    if {$conductance <= 0} {
        return Inf
    }
    return [expr {[total [dict get $network capacitance] $node] / $conductance}]
}

# ELIMINATION
# The neighbours of the eliminated node are joined by g_j g_k / G, and
# each of its capacitors is shared out to them by g_j / G. A share that
# would join a neighbour to itself is dropped, as the node's voltage is
# taken to be the conductance-weighted mean of its neighbours.
proc alcorn::ticer::eliminate {networkName node} {
    upvar 1 $networkName network
    set conductance [dict get $network conductance]
    set capacitance [dict get $network capacitance]
    set neighbours [dict get $conductance $node]
    set sum [total $conductance $node]
    set others {}
    if {[dict exists $capacitance $node]} {
        set others [dict get $capacitance $node]
    }

    # drop the node
    foreach neighbour [dict keys $neighbours] {
        dict unset conductance $neighbour $node
    }
    foreach other [dict keys $others] {
        dict unset capacitance $other $node
    }
    dict unset conductance $node
    dict unset capacitance $node

    # joining conductances
    set names [lsort [dict keys $neighbours]]
    foreach first $names {
        foreach second $names {
            if {[string compare $first $second] >= 0} continue
            add conductance $first $second \
                [expr {[dict get $neighbours $first] * [dict get $neighbours $second] / $sum}]
        }
    }

    # shared capacitance
    dict for {other value} $others {
        foreach neighbour $names {
            if {$neighbour eq $other} continue
            add capacitance $neighbour $other [expr {$value * [dict get $neighbours $neighbour] / $sum}]
        }
    }
    dict set network conductance $conductance
    dict set network capacitance $capacitance
    dict set network inner [lsearch -all -inline -exact -not [dict get $network inner] $node]
}

# Eliminate the quickest inner node below TAU until none is left. Ties go
# to the first name, so a reduction is repeatable.
proc alcorn::ticer::reduce {netlist tau} {
    set network [network $netlist]
    set eliminated {}
    while 1 {
        set best ""
        set quickest $tau
        foreach node [dict get $network inner] {
            set constant [constant $network $node]
            if {$constant < $quickest} {
                set quickest $constant
                set best $node
            }
        }
        if {$best eq ""} break
        eliminate network $best
        lappend eliminated $best
    }
    dict set network eliminated $eliminated
    return $network
}

# ELEMENT CARDS
proc alcorn::ticer::cards {network} {
    set lines {}
    set count 0
    set conductance [dict get $network conductance]
    foreach first [lsort [dict keys $conductance]] {
        foreach second [lsort [dict keys [dict get $conductance $first]]] {
            if {[string compare $first $second] >= 0} continue
            lappend lines [format "R%d %s %s %.9g" $count $first $second \
                [expr {1.0 / [dict get $conductance $first $second]}]]
            incr count
        }
    }
    set count 0
    set capacitance [dict get $network capacitance]
    foreach first [lsort [dict keys $capacitance]] {
        foreach second [lsort [dict keys [dict get $capacitance $first]]] {
            if {[string compare $first $second] >= 0} continue
            lappend lines [format "C%d %s %s %.9gf" $count $first $second \
                [expr {[dict get $capacitance $first $second] * 1e15}]]
            incr count
        }
    }
    return $lines
}

# The netlist text at PATH with its resistors and capacitors replaced by
# those of the reduced network, continuation lines included
proc alcorn::ticer::netlist {path tau} {
    set network [reduce [alcorn::spice::read $path] $tau]
    return [list [alcorn::spice::replace $path {R C} [cards $network]] \
        [llength [dict get $network eliminated]]]
}
