namespace eval alcorn::spice {}

proc alcorn::spice::read {path} {
    return [parse [alcorn::readfile $path] $path]
}

# Parse one flat subcircuit. The result is a dict with name, ports, line (of
# the .subckt card), elements and source, and each element is a dict with
# name, kind, nodes, model, parameters, value and line.
proc alcorn::spice::parse {text source} {
    # JOIN CONTINUATIONS
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                alcorn::fail "$source:$number: continuation line without a card"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    # WALK THE CARDS
    set state before
    set names {}
    set result [dict create name "" ports {} elements {} source $source line 0]
    foreach card $cards {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        switch -glob -- $keyword {
            .subckt {
                if {$state ne "before"} {
                    alcorn::fail "$source:$number: second subcircuit '[lindex $words 1]'"
                }
                if {[llength $words] < 2} {
                    alcorn::fail "$source:$number: .subckt without a name"
                }
                set ports [lrange $words 2 end]
                foreach port $ports {
                    if {![regexp {^[^=(){}'\",;]+$} $port]} {
                        alcorn::fail "$source:$number: cannot parse port '$port'"
                    }
                }
                if {[llength [lsort -unique $ports]] != [llength $ports]} {
                    alcorn::fail "$source:$number: a port is listed twice"
                }
                dict set result name [lindex $words 1]
                dict set result ports $ports
                dict set result line $number
                set state inside
            }
            .ends {
                if {$state ne "inside"} {
                    alcorn::fail "$source:$number: .ends without .subckt"
                }
                if {[llength $words] > 2 ||
                    ([llength $words] == 2 && [lindex $words 1] ne [dict get $result name])} {
                    alcorn::fail "$source:$number: '$line' does not close [dict get $result name]"
                }
                set state after
            }
            .end {
                if {$state ne "after"} {
                    alcorn::fail "$source:$number: .end inside or before the subcircuit"
                }
                set state end
            }
            .* {
                alcorn::fail "$source:$number: unsupported card '[lindex $words 0]'"
            }
            default {
                if {$state ne "inside"} {
                    alcorn::fail "$source:$number: element outside the subcircuit"
                }
                if {[catch {element $words} element options]} {
                    if {[dict get $options -errorcode] eq "ALCORN"} {
                        alcorn::fail "$source:$number: $element"
                    }
                    return -options $options $element
                }
                set name [dict get $element name]
                if {[dict exists $names $name]} {
                    alcorn::fail "$source:$number: $name already on line [dict get $names $name]"
                }
                dict set names $name $number
                dict set element line $number
                dict lappend result elements $element
            }
        }
    }

    # CLOSED SUBCIRCUIT
    if {$state eq "before"} {
        alcorn::fail "$source: no .subckt"
    }
    if {$state eq "inside"} {
        alcorn::fail "$source:[dict get $result line]: .subckt [dict get $result name] has no .ends"
    }
    return $result
}

# One element card split into words, without its line number.
proc alcorn::spice::element {words} {
    set name [lindex $words 0]
    set kind [string toupper [string index $name 0]]
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
            set key [string tolower $key]
            if {[dict exists $parameters $key]} {
                alcorn::fail "$name sets $key twice"
            }
            dict set parameters $key [alcorn::number $value]
        } elseif {[dict size $parameters] > 0} {
            alcorn::fail "cannot parse '$word' among the parameters of $name"
        } elseif {![regexp {^[^=(){}'\",;]+$} $word]} {
            alcorn::fail "cannot parse '$word' in $name"
        } else {
            lappend positional $word
        }
    }

    set model ""
    set value ""
    switch -- $kind {
        X {
            if {[llength $positional] < 2} {
                alcorn::fail "$name needs nodes and a subcircuit name"
            }
            set nodes [lrange $positional 0 end-1]
            set model [lindex $positional end]
        }
        M {
            if {[llength $positional] != 5} {
                alcorn::fail "$name needs four nodes and a model"
            }
            set nodes [lrange $positional 0 3]
            set model [lindex $positional 4]
        }
        R - C {
            if {[llength $positional] != 3} {
                alcorn::fail "$name needs two nodes and a value"
            }
            set nodes [lrange $positional 0 1]
            set value [alcorn::number [lindex $positional 2]]
        }
        default {
            alcorn::fail "unknown element '$name'"
        }
    }
    if {$model ne "" && ![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $model]} {
        alcorn::fail "cannot parse model '$model' of $name"
    }
    return [dict create name $name kind $kind nodes $nodes model $model \
        parameters $parameters value $value]
}

# The lines of a netlist file without its cards of KINDS (continuations
# included), with LINES put in before .ends
proc alcorn::spice::replace {path kinds lines} {
    set result {}
    set skip 0
    foreach line [split [alcorn::readfile $path] \n] {
        set first [string toupper [string index [string trim $line] 0]]
        if {$first eq "+" && $skip} continue
        set skip [expr {$first in $kinds}]
        if {$skip} continue
        if {[regexp -nocase {^\s*\.ends} $line]} {
            lappend result {*}$lines
        }
        lappend result $line
    }
    return [join $result \n]
}
