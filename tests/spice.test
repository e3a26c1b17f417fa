source [file join [file dirname [info script]] helpers.tcl]

set checkdir [file join $casedir check]

proc kinds {netlist} {
    set count {}
    foreach element [dict get $netlist elements] {
        dict incr count [dict get $element kind]
    }
    return $count
}

proc element {netlist name} {
    foreach element [dict get $netlist elements] {
        if {[dict get $element name] eq $name} {
            return $element
        }
    }
    error "no element $name"
}

# RECORDED NETLISTS
test read-1 {the RC netlist of sg13g2_dfrbp_1} -body {
    set netlist [alcorn::spice::read [file join $checkdir rc.spice]]
    list [dict get $netlist name] [dict get $netlist ports] [dict get $netlist line] [kinds $netlist]
} -result {sg13g2_dfrbp_1 {D Q CLK VSS RESET_B Q_N VDD} 3 {X 34 R 128 C 85}}

test read-2 {a device keeps the '#' names, its model and its parameters} -body {
    set x5 [element [alcorn::spice::read [file join $checkdir lvs.spice]] X5]
    list [dict get $x5 kind] [dict get $x5 nodes] [dict get $x5 model] [dict get $x5 line] \
        [format %.6g [dict get $x5 parameters w]] [format %.6g [dict get $x5 parameters as]]
} -result {X {a_741_93# CLK VSS VSS} sg13_lv_nmos 9 7.4e-07 2.41177e-12}

test read-3 {resistor and capacitor values} -body {
    set netlist [alcorn::spice::read [file join $checkdir rc.spice]]
    set r5 [element $netlist R5]
    set c79 [element $netlist C79]
    list [dict get $r5 nodes] [dict get $r5 value] [dict get $r5 line] \
        [dict get $c79 nodes] [format %.6g [dict get $c79 value]] [dict get $c79 model]
} -result {{CLK CLK.t0} 15.095 43 {CLK.t0 VSS} 2.4039e-16 {}}

# CARD FORMS
test parse-1 {continuation lines, comments between them, and an M device} -body {
    set netlist [alcorn::spice::parse [join {
        "* comment"
        ".subckt inv A"
        "+ Y VDD VSS"
        "m1 Y A VDD VDD sg13_lv_pmos"
        "* between the lines"
        "+ w=1.12u"
        "+ l=0.13u"
        "R1 Y Y.n0 2.5k"
        ".ends inv"
        ".end"
    } \n] inline]
    set m1 [element $netlist m1]
    list [dict get $netlist ports] [dict get $m1 kind] [dict get $m1 nodes] [dict get $m1 line] \
        [dict map {key value} [dict get $m1 parameters] {format %.6g $value}] \
        [dict get [element $netlist R1] value]
} -result {{A Y VDD VSS} M {Y A VDD VDD} 4 {w 1.12e-06 l 1.3e-07} 2500.0}

test parse-2 {a line of blanks and a carriage return are ignored} -body {
    dict get [alcorn::spice::parse ".subckt a B\r\n   \r\nC1 B 0 1f\r\n.ends\r\n" inline] ports
} -result {B}

# ERRORS
test error-1 {a missing file} -body {
    flowerror {alcorn::spice::read [file join $checkdir none.spice]}
} -match glob -result {*/check/none.spice: cannot be read}

test error-2 {a resistor without a value} -body {
    flowerror {alcorn::spice::parse ".subckt a B\nR1 B B.t0\n.ends\n" x.spice}
} -result {x.spice:2: R1 needs two nodes and a value}

test error-3 {a parameter without '='} -body {
    flowerror {alcorn::spice::parse ".subckt a B\nX1 B B B B sg13_lv_nmos w=1u l 0.13u\n.ends\n" x.spice}
} -result {x.spice:2: cannot parse 'l' among the parameters of X1}

test error-4 {an unknown number suffix} -body {
    flowerror {alcorn::spice::parse ".subckt a B\nC1 B VSS 0.24039q\n.ends\n" x.spice}
} -result {x.spice:2: unknown suffix in '0.24039q'}

test error-5 {a garbled number in a parameter} -body {
    flowerror {alcorn::spice::parse ".subckt a B\nX1 B B B B sg13_lv_nmos w=0.4.2u\n.ends\n" x.spice}
} -result {x.spice:2: not a number: '0.4.2u'}

test error-6 {an element kind the reader does not know} -body {
    flowerror {alcorn::spice::parse ".subckt a B\nD1 B VSS dantenna\n.ends\n" x.spice}
} -result {x.spice:2: unknown element 'D1'}

test error-7 {an M device with three nodes} -body {
    flowerror {alcorn::spice::parse ".subckt a B\nM1 B B B sg13_lv_nmos w=1u\n.ends\n" x.spice}
} -result {x.spice:2: M1 needs four nodes and a model}

test error-8 {a continuation line before any card} -body {
    flowerror {alcorn::spice::parse "* first\n+ B\n.subckt a B\n.ends\n" x.spice}
} -result {x.spice:2: continuation line without a card}

test error-9 {no .subckt at all} -body {
    flowerror {alcorn::spice::parse "* empty\n" x.spice}
} -result {x.spice: no .subckt}

test error-10 {an element before the .subckt} -body {
    flowerror {alcorn::spice::parse "C1 B 0 1f\n.subckt a B\n.ends\n" x.spice}
} -result {x.spice:1: element outside the subcircuit}

test error-11 {no .ends names the .subckt line} -body {
    flowerror {alcorn::spice::parse "*\n.subckt a B\nC1 B 0 1f\n" x.spice}
} -result {x.spice:2: .subckt a has no .ends}

test error-12 {a second subcircuit} -body {
    flowerror {alcorn::spice::parse ".subckt a B\n.ends\n.subckt b B\n.ends\n" x.spice}
} -result {x.spice:3: second subcircuit 'b'}

test error-13 {a nested subcircuit} -body {
    flowerror {alcorn::spice::parse ".subckt a B\n.subckt b B\n.ends\n.ends\n" x.spice}
} -result {x.spice:2: second subcircuit 'b'}

test error-14 {.ends naming another subcircuit} -body {
    flowerror {alcorn::spice::parse ".subckt a B\n.ends b\n" x.spice}
} -result {x.spice:2: '.ends b' does not close a}

test error-15 {an element name used twice} -body {
    flowerror {alcorn::spice::parse ".subckt a B\nC1 B 0 1f\nC1 B 0 2f\n.ends\n" x.spice}
} -result {x.spice:3: C1 already on line 2}

test error-16 {a card the reader does not handle} -body {
    flowerror {alcorn::spice::parse ".include models.lib\n.subckt a B\n.ends\n" x.spice}
} -result {x.spice:1: unsupported card '.include'}

test error-17 {an element after .end} -body {
    flowerror {alcorn::spice::parse ".subckt a B\n.ends\n.end\nC1 B 0 1f\n" x.spice}
} -result {x.spice:4: element outside the subcircuit}

test error-18 {a port listed twice} -body {
    flowerror {alcorn::spice::parse ".subckt a B B\n.ends\n" x.spice}
} -result {x.spice:1: a port is listed twice}

test error-19 {an expression as a value} -body {
    flowerror {alcorn::spice::parse ".subckt a B\nR1 B 0 {rsh*2}\n.ends\n" x.spice}
} -result {x.spice:2: cannot parse '{rsh*2}' in R1}

cleanupTests
