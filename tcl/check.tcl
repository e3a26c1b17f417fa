namespace eval alcorn::check {}

proc alcorn::check::netlists {lvs c rc {order {}}} {
    return [compare [alcorn::spice::read $lvs] [alcorn::spice::read $c] \
        [alcorn::spice::read $rc] $order]
}

# Run every rule on parsed netlists. ORDER is the schematic's port order and
# defaults to the LVS netlist's own.
proc alcorn::check::compare {lvs c rc {order {}}} {
    set settings [alcorn::config check]
    if {[llength $order] == 0} {
        set order [dict get $lvs ports]
    }
    set defects {}
    foreach netlist [list $c $rc] {
        lappend defects {*}[devices $lvs $netlist [dict get $settings device_tolerance]]
        lappend defects {*}[ports $lvs $netlist $order]
        lappend defects {*}[connections $lvs $netlist]
    }
    lappend defects {*}[totals $lvs $c $rc [dict get $settings capacitance_tolerance]]
    return $defects
}

proc alcorn::check::lookup {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc alcorn::check::relative {value reference} {
    if {$value == $reference} {
        return 0.0
    }
    if {$reference == 0} {
        return Inf
    }
    return [expr {abs(double($value) - $reference) / abs($reference)}]
}

# NODE NAMES
# LVS nets keyed by their name less the trailing '#', which Magic drops from
# the pieces of generated nets in the RC netlist.
proc alcorn::check::netmap {lvs} {
    set map {}
    set nodes [dict get $lvs ports]
    foreach element [dict get $lvs elements] {
        lappend nodes {*}[dict get $element nodes]
    }
    foreach net $nodes {
        set key [regsub {#$} $net ""]
        if {[dict exists $map $key] && [dict get $map $key] ne $net} {
            alcorn::fail "[dict get $lvs source]: nets [dict get $map $key] and $net share one name"
        }
        dict set map $key $net
    }
    return $map
}

# Map every node of NETLIST to its LVS net, or to "" for a stray node.
proc alcorn::check::owners {map netlist} {
    set source [dict get $netlist source]
    set uses [uses $netlist]
    set owners {}
    dict for {node use} $uses {
        set key [regsub {#$} $node ""]
        if {[dict exists $map $key]} {
            dict set owners $node [dict get $map $key]
            continue
        }
        if {[regexp {^(.+)\.[nt][0-9]+$} $node -> base]} {
            dict set owners $node [lookup $map [regsub {#$} $base ""] ""]
            continue
        }
        if {[regexp {\.[^.]*$} $node suffix]} {
            alcorn::fail "$source:[lindex $use 0 1]: node $node has an unknown suffix '$suffix'"
        }
        dict set owners $node ""
    }
    return $owners
}

# Node to a list of {element line} pairs, with the ports first.
proc alcorn::check::uses {netlist} {
    set uses {}
    foreach port [dict get $netlist ports] {
        dict lappend uses $port [list port [dict get $netlist line]]
    }
    foreach element [dict get $netlist elements] {
        foreach node [lsort -unique [dict get $element nodes]] {
            dict lappend uses $node [list [dict get $element name] [dict get $element line]]
        }
    }
    return $uses
}

# DEVICE CLASSES AND TOTALS
proc alcorn::check::inventory {netlist} {
    set totals {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ni {X M}} continue
        set parameters [dict get $element parameters]
        if {![dict exists $parameters w] || ![dict exists $parameters l]} {
            alcorn::fail "[dict get $netlist source]:[dict get $element line]: [dict get $element name] has no w or l"
        }
        set multiple [lookup $parameters m 1]
        set width [expr {$multiple * [dict get $parameters w]}]
        set area [expr {$width * [dict get $parameters l]}]
        set model [dict get $element model]
        set sums [lookup $totals $model {0 0.0 0.0}]
        lassign $sums count widths areas
        dict set totals $model [list [expr {$count + $multiple}] \
            [expr {$widths + $width}] [expr {$areas + $area}]]
    }
    return $totals
}

proc alcorn::check::devices {lvs netlist tolerance} {
    set source [dict get $netlist source]
    set reference [inventory $lvs]
    set extracted [inventory $netlist]
    set defects {}
    foreach model [lsort [dict keys $reference]] {
        if {![dict exists $extracted $model]} {
            lappend defects "device classes: $source: $model: missing"
        }
    }
    foreach model [lsort [dict keys $extracted]] {
        if {![dict exists $reference $model]} {
            lappend defects "device classes: $source: $model: not in the LVS netlist"
            continue
        }
        foreach label {count {W sum} {W*L sum}} value [dict get $extracted $model] \
                expected [dict get $reference $model] {
            set error [relative $value $expected]
            if {$error > $tolerance} {
                lappend defects [format "device totals: %s: %s: %s %.9g against %.9g in the LVS netlist (%.2g relative)" \
                    $source $model $label $value $expected $error]
            }
        }
    }
    return $defects
}

# PORTS
proc alcorn::check::ports {lvs netlist order} {
    set source [dict get $netlist source]
    set actual [dict get $netlist ports]
    set expected [dict get $lvs ports]
    foreach port $order {
        if {$port ni $expected} {
            lappend expected $port
        }
    }
    set defects {}
    foreach port $expected {
        if {$port ni $actual} {
            lappend defects "ports: $source: $port: missing"
        }
    }
    foreach port $actual {
        if {$port ni $expected} {
            lappend defects "ports: $source: $port: not a port of the LVS netlist or the schematic"
        }
    }
    set found {}
    foreach port $actual {
        if {$port in $order} {
            lappend found $port
        }
    }
    set wanted {}
    foreach port $order {
        if {$port in $actual} {
            lappend wanted $port
        }
    }
    if {$found ne $wanted} {
        lappend defects "ports: $source: [join $found]: not in the schematic's order [join $wanted]"
    }
    return $defects
}

# PORT REACH AND STRAY NODES
proc alcorn::check::find {parentsName node} {
    upvar 1 $parentsName parents
    while {[dict exists $parents $node] && [dict get $parents $node] ne $node} {
        set node [dict get $parents $node]
    }
    return $node
}

proc alcorn::check::connections {lvs netlist} {
    set source [dict get $netlist source]
    set map [netmap $lvs]
    set owners [owners $map $netlist]
    set defects {}

    # RESISTOR COMPONENTS
    set parents {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ne "R"} continue
        lassign [dict get $element nodes] first second
        set one [dict get $owners $first]
        set other [dict get $owners $second]
        if {$one eq "" || $other eq ""} continue
        if {$one ne $other} {
            lappend defects "port reach: $source: $one: [dict get $element name] on line [dict get $element line] joins it to $other"
            continue
        }
        set first [find parents $first]
        set second [find parents $second]
        if {$first ne $second} {
            dict set parents $first $second
        }
    }

    # PORTS AND DEVICE TERMINALS
    set points {}
    foreach port [dict get $netlist ports] {
        set net [dict get $owners $port]
        if {$net ne ""} {
            dict lappend points $net [list $port port]
        }
    }
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ni {X M}} continue
        foreach node [dict get $element nodes] {
            set net [dict get $owners $node]
            if {$net ne ""} {
                dict lappend points $net [list $node [dict get $element name]]
            }
        }
    }

    # ONE PIECE PER NET
    set reached {}
    set present [lsort -unique [dict values $owners]]
    foreach net [lsort -unique [dict values $map]] {
        if {$net ni $present} {
            lappend defects "port reach: $source: $net: no node of this net"
            continue
        }
        set pieces {}
        foreach point [lookup $points $net {}] {
            set root [find parents [lindex $point 0]]
            dict lappend pieces $root $point
            dict set reached $root 1
        }
        if {[dict size $pieces] < 2} continue

        # The piece holding the port is the reference, or the largest piece
        # when the net has no port.
        set anchor ""
        set size 0
        dict for {root members} $pieces {
            if {[lsearch -index 1 $members port] >= 0} {
                set anchor $root
                break
            }
            if {[llength $members] > $size} {
                set anchor $root
                set size [llength $members]
            }
        }
        set target [lindex [dict get $pieces $anchor] 0 0]
        if {[lsearch -index 1 [dict get $pieces $anchor] port] >= 0} {
            set target "port $target"
        }
        set lost {}
        dict for {root members} $pieces {
            if {$root eq $anchor} continue
            foreach member $members {
                lassign $member node user
                dict lappend lost $node $user
            }
        }
        set text [lmap {node users} $lost {format "%s (%s)" $node [join $users]}]
        lappend defects "port reach: $source: $net: [join $text {, }] not connected to $target"
    }

    # STRAY NODES
    set uses [uses $netlist]
    dict for {node net} $owners {
        if {$net eq ""} {
            lassign [lindex [dict get $uses $node] 0] user line
            lappend defects "stray nodes: $source: $node: first used on line $line, belongs to no LVS net"
        }
    }
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ne "C"} continue
        foreach node [lsort -unique [dict get $element nodes]] {
            set net [dict get $owners $node]
            if {$net eq "" || [dict exists $reached [find parents $node]]} continue
            lappend defects "stray nodes: $source: $net: [dict get $element name] on line [dict get $element line] hangs on $node, which no resistor or device reaches"
        }
    }
    return $defects
}

# CAPACITANCE
# Every capacitor counts once on each net at its ends, so the grounded
# capacitors, which Magic writes to VSS, also add up on VSS.
proc alcorn::check::capacitance {lvs netlist} {
    set owners [owners [netmap $lvs] $netlist]
    set totals {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ne "C"} continue
        set nets [lsort -unique [lmap node [dict get $element nodes] {dict get $owners $node}]]
        foreach net $nets {
            if {$net eq ""} continue
            dict set totals $net [expr {[lookup $totals $net 0.0] + [dict get $element value]}]
        }
    }
    return $totals
}

proc alcorn::check::totals {lvs c rc tolerance} {
    set source [dict get $rc source]
    set reference [capacitance $lvs $c]
    set extracted [capacitance $lvs $rc]
    set defects {}
    foreach net [lsort -unique [concat [dict keys $reference] [dict keys $extracted]]] {
        if {![dict exists $extracted $net]} {
            lappend defects [format "capacitance: %s: %s: none, %.5g fF in %s" \
                $source $net [expr {[dict get $reference $net] * 1e15}] [dict get $c source]]
            continue
        }
        if {![dict exists $reference $net]} {
            lappend defects [format "capacitance: %s: %s: %.5g fF, none in %s" \
                $source $net [expr {[dict get $extracted $net] * 1e15}] [dict get $c source]]
            continue
        }
        set value [dict get $extracted $net]
        set expected [dict get $reference $net]
        if {[relative $value $expected] > $tolerance} {
            lappend defects [format "capacitance: %s: %s: %.5g fF against %.5g fF in %s (%+.1f%%)" \
                $source $net [expr {$value * 1e15}] [expr {$expected * 1e15}] \
                [dict get $c source] [expr {100.0 * ($value - $expected) / $expected}]]
        }
    }
    return $defects
}

# SCHEMATIC PORTS
proc alcorn::check::schematic {cell} {
    set path [alcorn::pdk libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set card ""
    foreach line [split [alcorn::readfile $path] \n] {
        set line [string trim $line]
        if {$card ne ""} {
            if {[string index $line 0] ne "+"} break
            append card " " [string range $line 1 end]
        } elseif {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name eq $cell} {
            set card $line
        }
    }
    if {$card eq ""} {
        alcorn::fail "$cell: no .subckt in $path"
    }
    return [lrange [regexp -all -inline {\S+} $card] 2 end]
}

# COMMAND
proc alcorn::cmd::check {args} {
    if {[llength $args] != 1} {
        alcorn::usage
    }
    set cell [lindex $args 0]
    foreach kind {lvs c rc} {
        dict set netlists $kind [alcorn::spice::read [alcorn::path build extract $kind $cell.spice]]
    }
    set lvs [dict get $netlists lvs]
    set c [dict get $netlists c]
    set rc [dict get $netlists rc]
    set defects [alcorn::check::compare $lvs $c $rc [alcorn::check::schematic $cell]]

    # SUMMARY
    set count {X 0 M 0 R 0 C 0}
    foreach element [dict get $rc elements] {
        dict incr count [dict get $element kind]
    }
    set nets [llength [lsort -unique [dict values [alcorn::check::netmap $lvs]]]]
    set devices [expr {[dict get $count X] + [dict get $count M]}]
    if {[llength $defects] == 0} {
        set summary "$cell: pass, $devices devices, $nets nets, [dict get $count R] resistors, [dict get $count C] capacitors"
    } else {
        set summary "$cell: [llength $defects] defects"
    }

    # CAPACITANCE TABLE
    set reference [alcorn::check::capacitance $lvs $c]
    set extracted [alcorn::check::capacitance $lvs $rc]
    set table [list [format "%-16s %10s %10s" net {C-only fF} {RC fF}]]
    foreach net [lsort -unique [concat [dict keys $reference] [dict keys $extracted]]] {
        set values {}
        foreach totals [list $reference $extracted] {
            if {[dict exists $totals $net]} {
                lappend values [format %.5f [expr {[dict get $totals $net] * 1e15}]]
            } else {
                lappend values -
            }
        }
        lappend table [format "%-16s %10s %10s" $net {*}$values]
    }

    set report [join [concat [list $summary] $defects [list ""] $table] \n]
    alcorn::writefile [alcorn::path build check $cell.txt] $report\n
    if {[llength $defects] > 0} {
        foreach defect $defects {
            puts stderr $defect
        }
        alcorn::fail "$cell: [llength $defects] defects"
    }
    puts $summary
}
