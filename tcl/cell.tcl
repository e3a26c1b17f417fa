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
    # and the enable edge that opens a latch
    foreach {key default} {like {} opening rise} {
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
    foreach arc [dict get $result arcs] {
        foreach key {pin related type} {
            if {![dict exists $arc $key]} {
                alcorn::fail "$path: an arc lacks '$key': $arc"
            }
        }
    }
    return $result
}

# The signal inputs: clock (or enable), data and clear where the cell has one
proc alcorn::cell::inputs {cell} {
    return [lmap pin [list [dict get $cell clock] [dict get $cell data] [dict get $cell clear]] {
        expr {$pin eq {} ? [continue] : $pin}
    }]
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
