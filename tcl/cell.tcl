namespace eval alcorn::cell {}

# A cell description is a file of 'set name value' lines in cells/.
proc alcorn::cell::load {name} {
    set path [alcorn::path cells $name.tcl]
    if {![file exists $path]} {
        alcorn::fail "$path: no description of cell $name"
    }
    set interp [interp create -safe]
    if {[catch {$interp invokehidden source $path} message]} {
        interp delete $interp
        alcorn::fail "$path: $message"
    }
    set result [dict create name $name]
    if {[catch {$interp eval {set group}} group] || $group ni {ff latch clockgate}} {
        interp delete $interp
        alcorn::fail "$path: 'group' must be ff, latch or clockgate"
    }
    foreach key [list group ports pins $group clock data clear outputs arcs states] {
        if {[catch {$interp eval [list set $key]} value]} {
            interp delete $interp
            alcorn::fail "$path: '$key' is not set"
        }
        dict set result $key $value
    }
    # optional: the cell whose kept index vectors this one starts from,
    # the enable edge that opens a latch, a preset, the pins held at a
    # level wherever a deck does not drive them, further data views of
    # a flip-flop and the quiet states of pins the group does not know
    foreach {key default} {like {} opening rise preset {} held {} views {} quiet {} rest {}} {
        dict set result $key $default
        if {![catch {$interp eval [list set $key]} value]} {
            dict set result $key $value
        }
    }
    if {[dict get $result opening] ni {rise fall}} {
        interp delete $interp
        alcorn::fail "$path: 'opening' must be rise or fall"
    }
    interp delete $interp
    set inputs [lmap {pin attributes} [dict get $result pins] {
        expr {[dict get $attributes direction] eq "input" ? $pin : [continue]}
    }]
    set levels [dict get $result held]
    dict for {view spec} [dict get $result views] {
        if {![dict exists $spec pin]} {
            alcorn::fail "$path: view $view names no pin"
        }
        lappend levels [dict get $spec pin] 0
        if {[dict exists $spec held]} {
            lappend levels {*}[dict get $spec held]
        }
    }
    foreach {pin level} $levels {
        if {$pin ni $inputs} {
            alcorn::fail "$path: '$pin' is held or viewed but is no input pin"
        }
        if {$level ni {0 1}} {
            alcorn::fail "$path: '$pin' is held at '$level', not 0 or 1"
        }
    }
    dict for {level state} [dict get $result rest] {
        if {$level ni {0 1} || [catch {dict get $state nets} nets] || [llength $nets] % 2
            || ![dict exists $state stands]} {
            alcorn::fail "$path: rest state '$level' must be 0 or 1 with 'stands' and pairs of 'nets'"
        }
        foreach {net high} $nets {
            if {$high ni {0 1} || ![regexp {^[A-Za-z_][\w]*$} $net]} {
                alcorn::fail "$path: rest net '$net $high' is not a net name and a level 0 or 1"
            }
        }
    }
    foreach arc [dict get $result arcs] {
        foreach key {pin related type} {
            if {![dict exists $arc $key]} {
                alcorn::fail "$path: an arc lacks '$key': $arc"
            }
        }
    }
    return $result
}

# The signal inputs: clock (or enable), data and clear where the cell has
# one, then the other inputs in the order of the description
proc alcorn::cell::inputs {cell} {
    set result [lmap pin [list [dict get $cell clock] [dict get $cell data] [dict get $cell clear]] {
        expr {$pin eq {} ? [continue] : $pin}
    }]
    dict for {pin attributes} [dict get $cell pins] {
        if {[dict get $attributes direction] eq "input" && $pin ni $result} {
            lappend result $pin
        }
    }
    return $result
}

# Arcs of one timing type
proc alcorn::cell::arcs {cell type} {
    return [lmap arc [dict get $cell arcs] {
        expr {[dict get $arc type] eq $type ? $arc : [continue]}
    }]
}

# Cell area from the kit's LEF
proc alcorn::cell::area {name} {
    set path [alcorn::pdk libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set inside 0
    foreach line [split [alcorn::readfile $path] \n] {
        if {[regexp "^MACRO\\s+$name\\s*\$" $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            return [expr {$width * $height}]
        } elseif {$inside && [regexp {^END} $line]} {
            break
        }
    }
    alcorn::fail "$path: no SIZE for $name"
}

# The levels the outputs start from with the clock at LEVEL and IQ stored
proc alcorn::cell::rails {cell level iq} {
    set result {}
    foreach output [dict get $cell outputs] {
        set attributes [dict get $cell pins $output]
        if {[dict exists $attributes function]} {
            switch -- [dict get $attributes function] {
                IQ {dict set result $output $iq}
                IQN {dict set result $output [expr {!$iq}]}
                default {alcorn::fail "[dict get $cell name]: no rest level is known for $output"}
            }
        } elseif {[dict exists $attributes state_function]} {
            # the clock gate's GCLK is CLK and the latched GATE
            dict set result $output [expr {$level && $iq}]
        } else {
            alcorn::fail "[dict get $cell name]: no rest level is known for $output"
        }
    }
    return $result
}

# REST STATES
# .ic lines that hold the stored value IQ while the operating point is
# found with the clock or enable at LEVEL: every piece of the nets of each
# closed latch, at its level for that value. The hold is released when
# the transient starts. A .nodeset is not enough, because ngspice drops
# nodesets when its direct iteration fails and gmin stepping takes over,
# and at slow_1p35V_m40C that ended on the other value. A net that the
# netlist does not hold fails, because its line would hold nothing.
proc alcorn::cell::reststate {ctx level iq} {
    set cell [dict get $ctx cell]
    set name [dict get $cell name]
    if {![dict exists $cell rest $level]} {
        alcorn::fail "$name: no rest state with [dict get $cell clock] at $level"
    }
    set vdd [dict get $ctx vdd]
    set netlist [dict get $ctx netlist]
    set lines {}
    foreach {net high} [dict get $cell rest $level nets] {
        set value [expr {$iq == $high ? $vdd : 0}]
        set nodes [expr {$netlist eq {} ? [list $net] : [pieces $netlist $net]}]
        if {$nodes eq {}} {
            alcorn::fail "$netlist: no node of the rest net $net of $name"
        }
        foreach node $nodes {
            lappend lines ".ic v(x1.$node)=$value"
        }
    }
    return $lines
}

# The nodes of NET in a netlist: NET itself and its pieces NET.nK, NET.tK
proc alcorn::cell::pieces {netlist net} {
    variable nodes
    if {![info exists nodes($netlist)]} {
        set found {}
        foreach line [split [alcorn::readfile $netlist] \n] {
            if {![regexp {^\s*[XxRrCc]} $line]} continue
            foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[regexp {^[A-Za-z_][\w]*(\.[nt]\d+)?$} $word]} {
                    dict set found $word 1
                }
            }
        }
        set nodes($netlist) [dict keys $found]
    }
    set pattern [string cat ^ $net {(\.[nt]\d+)?$}]
    return [lsort -dictionary [lsearch -all -inline -regexp $nodes($netlist) $pattern]]
}
