namespace eval alcorn::check {}

proc alcorn::check::netlists {lvs c rc {order {}}} {
    return [compare [alcorn::spice::read $lvs] [alcorn::spice::read $c] \
        [alcorn::spice::read $rc] $order]
}

# Run every rule on parsed netlists. ORDER is the schematic's port order and
# defaults to the LVS netlist's own.
proc alcorn::check::compare {lvs c rc {order {}}} {
    set settings [alcorn::config check]
    set defects [concat [rules $lvs $c $order $settings] [rules $lvs $rc $order $settings]]
    lappend defects {*}[totals $lvs $c $rc [dict get $settings capacitance_tolerance]]
    return $defects
}

# The rules of one extracted netlist against the LVS netlist
proc alcorn::check::rules {lvs netlist order settings} {
    if {[llength $order] == 0} {
        set order [dict get $lvs ports]
    }
    return [concat [devices $lvs $netlist [dict get $settings device_tolerance]] \
        [ports $lvs $netlist $order] [connections $lvs $netlist]]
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

# No simulation or report on a netlist that has not passed the check
# since it was written
proc alcorn::check::passed {cell netlist} {
    set checked [alcorn::path build check $cell.txt]
    if {![file exists $checked] || [file mtime $checked] < [file mtime $netlist]
        || ![string match "$cell: pass*" [lindex [split [alcorn::readfile $checked] \n] 0]]} {
        alcorn::fail "$checked: $cell has not passed bin/alcorn check since its netlist was written"
    }
}

# COMMAND
proc alcorn::cmd::check {args} {
    if {[llength $args] != 1} {
        alcorn::usage
    }
    set cell [lindex $args 0]
    set settings [alcorn::config check]
    set order [alcorn::check::schematic $cell]

    # Every netlist the extraction listed; the RC and reduced ones also
    # keep the C-only netlist's capacitance per net
    set netlists {}
    foreach entry [alcorn::extract::written $cell] {
        lassign $entry mode label path
        dict set netlists [list $mode $label] [alcorn::spice::read [alcorn::path $path]]
    }
    set lvs [dict get $netlists {lvs -}]
    set c [dict get $netlists {c -}]
    set defects [alcorn::check::rules $lvs $c $order $settings]
    set lines {}
    dict for {key netlist} $netlists {
        lassign $key mode label
        if {$mode eq "lvs"} continue
        if {$mode ne "c"} {
            lappend defects {*}[alcorn::check::rules $lvs $netlist $order $settings]
            lappend defects {*}[alcorn::check::totals $lvs $c $netlist [dict get $settings capacitance_tolerance]]
        }
        lappend lines [alcorn::check::summary [expr {$label eq "-" ? $mode : "$mode $label"}] $netlist]
    }
    set rc [expr {[dict exists $netlists {rc -}] ? [dict get $netlists {rc -}] : $c}]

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

    set report [join [concat [list $summary] $defects [list ""] $lines [list ""] $table] \n]
    alcorn::writefile [alcorn::path build check $cell.txt] $report\n
    if {[llength $defects] > 0} {
        foreach defect $defects {
            puts stderr $defect
        }
        alcorn::fail "$cell: [llength $defects] defects"
    }
    puts $summary
    puts [join $lines \n]
}

# Devices, nodes, resistors, capacitors and total capacitance of a netlist
proc alcorn::check::counts {netlist} {
    set count {X 0 M 0 R 0 C 0}
    set total 0.0
    set nodes {}
    foreach element [dict get $netlist elements] {
        dict incr count [dict get $element kind]
        if {[dict get $element kind] eq "C"} {
            set total [expr {$total + [dict get $element value]}]
        }
        foreach node [dict get $element nodes] {
            dict set nodes $node 1
        }
    }
    return [list [expr {[dict get $count X] + [dict get $count M]}] [dict size $nodes] \
        [dict get $count R] [dict get $count C] $total]
}

# One line of counts and capacitance of a netlist
proc alcorn::check::summary {name netlist} {
    lassign [counts $netlist] devices nodes resistors capacitors total
    format "%-12s %3d devices, %4d nodes, %4d resistors, %4d capacitors, %.4g fF" $name \
        $devices $nodes $resistors $capacitors [expr {$total * 1e15}]
}

# EXTRACTION REPORT
# Counts and capacitance of every netlist that the extraction listed for
# each cell, and the playback figures where a run left them
proc alcorn::cmd::extraction {args} {
    set first [lsearch -glob $args --*]
    set cells [expr {$first < 0 ? $args : [lrange $args 0 $first-1]}]
    set options [alcorn::options [expr {$first < 0 ? {} : [lrange $args $first end]}] {report {} corner typ_1p50V_25C}]
    if {[llength $cells] == 0} {
        alcorn::usage "no cell named"
    }
    set corner [dict get $options corner]
    set rows {}
    set playback {}
    set version {}
    foreach cell $cells {
        set lvs {}
        foreach entry [alcorn::extract::written $cell] {
            lassign $entry mode label path
            set netlist [alcorn::spice::read [alcorn::path $path]]
            alcorn::check::passed $cell [alcorn::path $path]
            if {$mode eq "lvs"} {
                set lvs $netlist
                regexp {Magic (\S+)} [alcorn::readfile [alcorn::path $path]] -> version
                continue
            }
            set largest {}
            dict for {net value} [alcorn::check::capacitance $lvs $netlist] {
                if {$net in {VDD VSS}} continue
                if {$largest eq {} || $value > [lindex $largest 1]} {
                    set largest [list $net $value]
                }
            }
            lassign [alcorn::check::counts $netlist] devices nodes resistors capacitors total
            lappend rows [format "| %s | %s | %d | %d | %d | %d | %d | %.3f | %s %.3f |" $cell \
                [expr {$label eq "-" ? $mode : "$mode $label"}] $devices \
                [llength [lsort -unique [dict values [alcorn::check::netmap $lvs]]]] $nodes \
                $resistors $capacitors [expr {$total * 1e15}] \
                [lindex $largest 0] [expr {[lindex $largest 1] * 1e15}]]
        }
        set path [alcorn::path build playback $corner $cell.tcl]
        if {[file exists $path]} {
            dict set playback $cell [alcorn::readfile $path]
        }
    }

    set lines [list "# Extraction of the cells" "" \
        "Written by 'bin/alcorn extraction [join $cells] --corner $corner' from the netlists of 'bin/alcorn extract CELL --tau \"0.01p 0.1p 1p\"' (Magic $version, thresholds as in config/extract.tcl), each of which passed 'bin/alcorn check CELL' (device classes and totals, ports, port reach, stray nodes and, for the RC and reduced netlists, each net's capacitance against the C-only netlist). Nets are those of the LVS netlist; nodes are every node the netlist's elements name. Total capacitance sums every capacitor once. The largest net leaves out VDD and VSS, which carry the grounded capacitors." "" \
        "| cell | netlist | devices | nets | nodes | resistors | capacitors | total (fF) | largest net (fF) |" \
        "|---|---|---|---|---|---|---|---|---|" {*}$rows]
    dict for {cell figures} $playback {
        lappend lines "" "## Playback of $cell at [dict get $figures corner]" "" \
            [format "From 'bin/alcorn playback %s %s': %d ngspice decks, %.1f core-minutes. Each reduced netlist's delay and transition at the four corner entries of every table, the clear arcs in every side state, against the RC netlist's; the bound is 2 %% or 1 ps." \
                $cell [dict get $figures corner] [dict get $figures decks] [dict get $figures minutes]] "" \
            "| tau | figures | worst figure | reduced (ns) | RC (ns) | difference | misses |" "|---|---|---|---|---|---|---|"
        dict for {label tau} [dict get $figures tau] {
            set rc [dict get $tau rc]
            set reduced [dict get $tau reduced]
            lappend lines [format "| %s | %d | %s | %.6g | %.6g | %+.2f ps (%+.2f %%) | %d |" $label \
                [dict get $tau figures] [dict get $tau worst] $reduced $rc [expr {($reduced - $rc) * 1e3}] \
                [expr {100.0 * ($reduced - $rc) / $rc}] [dict get $tau misses]]
        }
    }
    alcorn::report [alcorn::path build check extraction.md] [dict get $options report] "[join $lines \n]\n"
}
