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
    foreach key {group ports pins ff clock data clear outputs arcs states} {
        if {[catch {$interp eval [list set $key]} value]} {
            interp delete $interp
            alcorn::fail "$path: '$key' is not set"
        }
        dict set result $key $value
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
