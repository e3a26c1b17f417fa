source [file join [file dirname [info script]] helpers.tcl]

set checkdir [file join $casedir check]
foreach name {lvs c rc assembled} {
    set text($name) [alcorn::readfile [file join $checkdir $name.spice]]
}
set tolerance [dict get [alcorn::config check] capacitance_tolerance]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-check-[pid]]
file mkdir $scratch

# HELPERS
# Replace exactly one occurrence, so a variant never silently equals the
# recorded netlist.
proc edit {text from to} {
    set first [string first $from $text]
    if {$first < 0 || $first != [string last $from $text]} {
        error "'$from' does not occur exactly once"
    }
    return [string replace $text $first [expr {$first + [string length $from] - 1}] $to]
}

proc append_element {text line} {
    return [edit $text "\n.ends\n" "\n$line\n.ends\n"]
}

proc run {lvs c rc {order {}}} {
    alcorn::check::compare [alcorn::spice::parse $lvs lvs.spice] \
        [alcorn::spice::parse $c c.spice] [alcorn::spice::parse $rc rc.spice] $order
}

proc rule {defect} {
    return [lindex [split $defect :] 0]
}

proc only {rules defects} {
    lmap defect $defects {expr {[rule $defect] in $rules ? $defect : [continue]}}
}

proc except {rules defects} {
    lmap defect $defects {expr {[rule $defect] in $rules ? [continue] : $defect}}
}

# Rule, netlist and subject of each defect.
proc heads {defects} {
    lmap defect $defects {join [lrange [split $defect :] 0 2] :}
}

proc variant {name text} {
    set path [file join $::scratch $name]
    alcorn::writefile $path $text
    return $path
}

# CLEAN NETLISTS
# Magic's own RC netlist (rc.spice) misses the capacitance rule, so the
# extraction step assembles assembled.spice from it and the C-only netlist.
test clean-1 {the assembled RC netlist passes every rule} -body {
    run $text(lvs) $text(c) $text(assembled)
} -result {}

test clean-1a {Magic's own RC netlist fails the capacitance rule only} -body {
    lsort -unique [lmap defect [run $text(lvs) $text(c) $text(rc)] {rule $defect}]
} -result capacitance

test clean-2 {the recorded netlists pass every rule but capacitance} -body {
    except capacitance [run $text(lvs) $text(c) $text(rc)]
} -result {}

test clean-3 {the C-only netlist checked as its own RC netlist} -body {
    run $text(lvs) $text(c) $text(c)
} -result {}

test clean-4 {the recorded files through netlists} -body {
    except capacitance [alcorn::check::netlists [file join $checkdir lvs.spice] \
        [file join $checkdir c.spice] [file join $checkdir rc.spice]]
} -result {}

# DEVICE CLASSES
test classes-1 {an extra device model} -body {
    set rc [append_element $text(rc) "X34 Q.t0 VSS.t4 VSS.t4 VSS.t3 sg13_hv_nmos w=0.42u l=0.45u"]
    except capacitance [run $text(lvs) $text(c) $rc]
} -result {{device classes: rc.spice: sg13_hv_nmos: not in the LVS netlist}}

test classes-2 {a model replaced by another} -body {
    set rc [string map {sg13_lv_pmos sg13_lv_pmosx} $text(rc)]
    except capacitance [run $text(lvs) $text(c) $rc]
} -result {{device classes: rc.spice: sg13_lv_pmos: missing} {device classes: rc.spice: sg13_lv_pmosx: not in the LVS netlist}}

# DEVICE TOTALS
# Move the sg13_lv_nmos width sum by FACTOR of itself through X5 alone. Every
# nmos has l=0.13u, so the W*L sum moves by the same fraction.
proc widen {text factor} {
    set totals [alcorn::check::inventory [alcorn::spice::parse $::text(lvs) lvs.spice]]
    set width [expr {0.74e-6 + $factor * [lindex [dict get $totals sg13_lv_nmos] 1]}]
    return [edit $text " w=0.74u l=0.13u\nX6 " " w=[format %.15g $width] l=0.13u\nX6 "]
}

proc labels {defects} {
    lmap defect [only {{device totals}} $defects] {
        regexp {: (count|W sum|W\*L sum) } $defect -> label
        set label
    }
}

test totals-1 {W sums 0.9e-6 high pass} -body {
    labels [run $text(lvs) $text(c) [widen $text(rc) 0.9e-6]]
} -result {}

test totals-2 {W sums 1.1e-6 high fail} -body {
    labels [run $text(lvs) $text(c) [widen $text(rc) 1.1e-6]]
} -result {{W sum} {W*L sum}}

test totals-3 {W sums 0.9e-6 low pass} -body {
    labels [run $text(lvs) $text(c) [widen $text(rc) -0.9e-6]]
} -result {}

test totals-4 {W sums 1.1e-6 low fail} -body {
    labels [run $text(lvs) $text(c) [widen $text(rc) -1.1e-6]]
} -result {{W sum} {W*L sum}}

test totals-5 {the same limits on the C-only netlist} -body {
    list [labels [run $text(lvs) [widen $text(c) 0.9e-6] $text(c)]] \
        [heads [run $text(lvs) [widen $text(c) 1.1e-6] $text(c)]]
} -result {{} {{device totals: c.spice: sg13_lv_nmos} {device totals: c.spice: sg13_lv_nmos}}}

test totals-6 {an extra device of a known model changes the count} -body {
    set rc [append_element $text(rc) "X34 Q.t0 VSS.t4 VSS.t4 VSS.t3 sg13_lv_nmos w=0.42u l=0.13u"]
    labels [run $text(lvs) $text(c) $rc]
} -result {count {W sum} {W*L sum}}

test totals-7 {a device without w cannot be summed} -body {
    flowerror {run $text(lvs) $text(c) [edit $text(rc) " w=0.74u l=0.13u\nX6 " " l=0.13u\nX6 "]}
} -result {rc.spice:9: X5 has no w or l}

# PORTS
test ports-1 {two ports swapped} -body {
    set rc [edit $text(rc) ".subckt sg13g2_dfrbp_1 D Q " ".subckt sg13g2_dfrbp_1 Q D "]
    only ports [run $text(lvs) $text(c) $rc]
} -result {{ports: rc.spice: Q D CLK VSS RESET_B Q_N VDD: not in the schematic's order D Q CLK VSS RESET_B Q_N VDD}}

test ports-2 {a missing port} -body {
    set rc [edit $text(rc) " RESET_B Q_N VDD\n" " Q_N VDD\n"]
    only ports [run $text(lvs) $text(c) $rc]
} -result {{ports: rc.spice: RESET_B: missing}}

test ports-3 {an internal net made a port} -body {
    set rc [edit $text(rc) " Q_N VDD\n" " Q_N VDD a_741_93\n"]
    only ports [run $text(lvs) $text(c) $rc]
} -result {{ports: rc.spice: a_741_93: not a port of the LVS netlist or the schematic}}

test ports-4 {Magic's order against the kit's schematic} -body {
    heads [only ports [run $text(lvs) $text(c) $text(rc) {Q Q_N CLK D RESET_B VDD VSS}]]
} -result {{ports: c.spice: D Q CLK VSS RESET_B Q_N VDD} {ports: rc.spice: D Q CLK VSS RESET_B Q_N VDD}}

test ports-5 {netlists rewritten into the kit's order} -body {
    set order {Q Q_N CLK D RESET_B VDD VSS}
    set subckt ".subckt sg13g2_dfrbp_1 D Q CLK VSS RESET_B Q_N VDD\n"
    foreach name {lvs c rc} {
        set kit($name) [edit $text($name) $subckt ".subckt sg13g2_dfrbp_1 $order\n"]
    }
    only ports [run $kit(lvs) $kit(c) $kit(rc) $order]
} -result {}

test ports-6 {the kit's order of sg13g2_dfrbp_1} -body {
    alcorn::check::schematic sg13g2_dfrbp_1
} -result {Q Q_N CLK D RESET_B VDD VSS}

test ports-7 {a cell the kit does not have} -body {
    flowerror {alcorn::check::schematic nocell}
} -match glob -result {nocell: no .subckt in */sg13g2_stdcell.spice}

# PORT REACH
test reach-1 {the CLK resistor dropped} -body {
    set rc [edit $text(rc) "\nR5 CLK CLK.t0 15.095\n" "\n"]
    except capacitance [run $text(lvs) $text(c) $rc]
} -result {{port reach: rc.spice: CLK: CLK.t0 (X5 X7) not connected to port CLK}}

# Without a port the largest piece is the reference. In a_741_93 the larger
# piece comes first, in a_38_114 second.
test reach-2 {an internal net split, larger piece first} -body {
    set rc [edit $text(rc) "\nR109 a_741_93.n0 a_741_93.n1 0.540414\n" "\n"]
    except capacitance [run $text(lvs) $text(c) $rc]
} -result {{port reach: rc.spice: a_741_93#: a_741_93.t0 (X7), a_741_93.t2 (X21 X22) not connected to a_741_93.t3}}

test reach-3 {an internal net split, larger piece second} -body {
    set rc [edit $text(rc) "\nR121 a_38_114.n1 a_38_114.n0 3.51998\n" "\n"]
    except capacitance [run $text(lvs) $text(c) $rc]
} -result {{port reach: rc.spice: a_38_114#: a_38_114.t0 (X4), a_38_114.t3 (X27) not connected to a_38_114.t1}}

test reach-4 {a resistor between two nets} -body {
    set rc [append_element $text(rc) "R128 CLK.t0 D.t0 1"]
    except capacitance [run $text(lvs) $text(c) $rc]
} -result {{port reach: rc.spice: CLK: R128 on line 251 joins it to D}}

test reach-5 {an LVS net with no node in the RC netlist} -body {
    set lvs [append_element $text(lvs) "X34 a_999_999# VSS VSS VSS sg13_lv_nmos w=0.42u l=0.13u"]
    only {{port reach}} [run $lvs $text(c) $text(rc)]
} -result {{port reach: c.spice: a_999_999#: no node of this net} {port reach: rc.spice: a_999_999#: no node of this net}}

# STRAY NODES
test stray-1 {a node of no LVS net} -body {
    set rc [append_element $text(rc) "C85 a_999_999.n0 VSS 0.01f"]
    except capacitance [run $text(lvs) $text(c) $rc]
} -result {{stray nodes: rc.spice: a_999_999.n0: first used on line 251, belongs to no LVS net}}

test stray-2 {a capacitor on a node nothing else touches} -body {
    set rc [append_element $text(rc) "C85 CLK.n5 VSS 0.01f"]
    except capacitance [run $text(lvs) $text(c) $rc]
} -result {{stray nodes: rc.spice: CLK: C85 on line 251 hangs on CLK.n5, which no resistor or device reaches}}

test stray-3 {a capacitor on a resistor island} -body {
    set rc [append_element $text(rc) "R128 CLK.n5 CLK.n6 10\nC85 CLK.n6 VSS 0.01f"]
    except capacitance [run $text(lvs) $text(c) $rc]
} -result {{stray nodes: rc.spice: CLK: C85 on line 252 hangs on CLK.n6, which no resistor or device reaches}}

test stray-4 {an unknown node suffix} -body {
    flowerror {run $text(lvs) $text(c) [edit $text(rc) "\nC79 CLK.t0 VSS" "\nC79 CLK.x3 VSS"]}
} -result {rc.spice:245: node CLK.x3 has an unknown suffix '.x3'}

# CAPACITANCE
# CLK in the C-only netlist, summed by hand from its capacitor lines:
# C4 0.05934 + C17 0.06169 + C25 0.231 + C51 0.06918 = 0.42121 fF.
set clock 0.42121e-15

test capacitance-1 {CLK in the C-only netlist against the hand sum} -body {
    set total [dict get [alcorn::check::capacitance \
        [alcorn::spice::parse $text(lvs) lvs.spice] [alcorn::spice::parse $text(c) c.spice]] CLK]
    expr {abs($total - $clock) < 1e-6 * $clock}
} -result 1

test capacitance-2 {CLK in the assembled RC netlist against the same hand sum} -body {
    set total [dict get [alcorn::check::capacitance \
        [alcorn::spice::parse $text(lvs) lvs.spice] [alcorn::spice::parse $text(assembled) rc.spice]] CLK]
    expr {abs($total - $clock) <= $tolerance * $clock}
} -result 1

# C5 0.05934 + C8 0.19472 + C79 0.24039 = 0.49445 fF
test capacitance-3 {CLK in the RC netlist against its own lines} -body {
    set total [dict get [alcorn::check::capacitance \
        [alcorn::spice::parse $text(lvs) lvs.spice] [alcorn::spice::parse $text(rc) rc.spice]] CLK]
    format %.5f [expr {$total * 1e15}]
} -result 0.49445

# Move CLK's total in a copy of the C-only netlist by FACTOR times the
# tolerance, through its grounded capacitor C51.
proc clocked {factor} {
    set value [expr {0.06918 + $factor * $::tolerance * 0.42121}]
    return [edit $::text(c) "\nC51 CLK VSS 0.06918f\n" "\nC51 CLK VSS [format %.9g $value]f\n"]
}

test capacitance-4 {just inside the tolerance, high} -body {
    run $text(lvs) $text(c) [clocked 0.99]
} -result {}

test capacitance-5 {just outside the tolerance, high} -body {
    heads [run $text(lvs) $text(c) [clocked 1.01]]
} -result {{capacitance: rc.spice: CLK}}

test capacitance-6 {just inside the tolerance, low} -body {
    run $text(lvs) $text(c) [clocked -0.99]
} -result {}

test capacitance-7 {just outside the tolerance, low} -body {
    heads [run $text(lvs) $text(c) [clocked -1.01]]
} -result {{capacitance: rc.spice: CLK}}

test capacitance-8 {the capacitors of a_1583_191 lost from the RC netlist} -body {
    set rc $text(rc)
    foreach line {
        "C45 a_1583_191.t0 VSS 0.22589f" "C46 a_1583_191.t1 VSS 0.13942f"
        "C47 a_1583_191.t2 VSS 0.64965f" "C48 a_1583_191.n0 VSS 0.38075f"
    } {
        set rc [edit $rc "\n$line\n" "\n"]
    }
    lsearch -all -inline [run $text(lvs) $text(c) $rc] *a_1583_191#*
} -result {{capacitance: rc.spice: a_1583_191#: none, 1.795 fF in c.spice}}

test capacitance-9 {the capacitors of a_1583_191 lost from a consistent pair} -body {
    set count [regsub -all -line {^C[0-9]+ .*a_1583_191# .*\n} $text(c) "" rc]
    list $count [heads [run $text(lvs) $text(c) $rc]]
} -result {9 {{capacitance: rc.spice: Q_N} {capacitance: rc.spice: RESET_B} {capacitance: rc.spice: VDD} {capacitance: rc.spice: VSS} {capacitance: rc.spice: a_1489_191#} {capacitance: rc.spice: a_1583_191#} {capacitance: rc.spice: a_1840_334#} {capacitance: rc.spice: a_2420_412#} {capacitance: rc.spice: a_843_236#}}}

test capacitance-10 {a net with capacitors in the C-only netlist only} -body {
    set c [append_element $text(c) "C65 a_681_505# VSS 0.01134f"]
    set rc [append_element $text(c) "C65 a_681_505# VSS 0.01134f"]
    list [run $text(lvs) $c $text(c)] [run $text(lvs) $text(c) $rc]
} -result {{{capacitance: rc.spice: a_681_505#: none, 0.01134 fF in c.spice}} {{capacitance: rc.spice: a_681_505#: 0.01134 fF, none in c.spice}}}

# FILES
test files-1 {a missing netlist} -body {
    flowerror {alcorn::check::netlists [file join $checkdir lvs.spice] \
        [file join $checkdir c.spice] [file join $scratch none.spice]}
} -match glob -result {*/none.spice: cannot be read}

test files-2 {a garbled line} -body {
    set path [variant garbled.spice [edit $text(rc) "R5 CLK CLK.t0 15.095" "R5 CLK CLK.t0 15..095"]]
    string map [list $scratch/ ""] [flowerror {alcorn::check::netlists \
        [file join $checkdir lvs.spice] [file join $checkdir c.spice] $path}]
} -result {garbled.spice:43: not a number: '15..095'}

test files-3 {an unknown number suffix} -body {
    set path [variant suffix.spice [edit $text(rc) "C79 CLK.t0 VSS 0.24039f" "C79 CLK.t0 VSS 0.24039q"]]
    string map [list $scratch/ ""] [flowerror {alcorn::check::netlists \
        [file join $checkdir lvs.spice] [file join $checkdir c.spice] $path}]
} -result {suffix.spice:245: unknown suffix in '0.24039q'}

test files-4 {a missing .ends} -body {
    set path [variant open.spice [edit $text(rc) "\n.ends\n" "\n"]]
    string map [list $scratch/ ""] [flowerror {alcorn::check::netlists \
        [file join $checkdir lvs.spice] [file join $checkdir c.spice] $path}]
} -result {open.spice:3: .subckt sg13g2_dfrbp_1 has no .ends}

test files-5 {defects name the netlist by its path} -body {
    set path [variant noclock.spice [edit $text(rc) "\nR5 CLK CLK.t0 15.095\n" "\n"]]
    string map [list $scratch/ ""] [only {{port reach}} [alcorn::check::netlists \
        [file join $checkdir lvs.spice] [file join $checkdir c.spice] $path]]
} -result {{port reach: noclock.spice: CLK: CLK.t0 (X5 X7) not connected to port CLK}}

# COMMAND
# The command reads under the repository root, so point the root at a
# scratch tree holding the config and the three netlists.
proc tree {lvs c rc} {
    set root [file join $::scratch root]
    file delete -force $root
    file mkdir [file join $root config]
    file copy [alcorn::path config check.tcl] [file join $root config]
    foreach name {lvs c rc} text [list $lvs $c $rc] {
        if {$text ne ""} {
            alcorn::writefile [file join $root build extract $name sg13g2_dfrbp_1.spice] $text
        }
        lappend listed [list $name - build/extract/$name/sg13g2_dfrbp_1.spice]
    }
    alcorn::writefile [file join $root build extract sg13g2_dfrbp_1.list] [join $listed \n]\n
    return $root
}

proc kit {text} {
    edit $text ".subckt sg13g2_dfrbp_1 D Q CLK VSS RESET_B Q_N VDD\n" \
        ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n"
}

set repository $alcorn::root

test command-1 {a consistent set passes and prints the summary} -setup {
    set alcorn::root [tree [kit $text(lvs)] [kit $text(c)] [kit $text(c)]]
} -body {
    alcorn::cmd::check sg13g2_dfrbp_1
    lindex [split [alcorn::readfile [alcorn::path build check sg13g2_dfrbp_1.txt]] \n] 0
} -cleanup {
    set alcorn::root $repository
} -output "sg13g2_dfrbp_1: pass, 34 devices, 22 nets, 0 resistors, 65 capacitors\nc             34 devices,   22 nodes,    0 resistors,   65 capacitors, 16.49 fF\nrc            34 devices,   22 nodes,    0 resistors,   65 capacitors, 16.49 fF\n" \
  -result {sg13g2_dfrbp_1: pass, 34 devices, 22 nets, 0 resistors, 65 capacitors}

test command-2 {the recorded set in the kit's order passes} -setup {
    set alcorn::root [tree [kit $text(lvs)] [kit $text(c)] [kit $text(assembled)]]
} -body {
    flowerror {alcorn::cmd::check sg13g2_dfrbp_1}
} -cleanup {
    set alcorn::root $repository
} -output "sg13g2_dfrbp_1: pass, 34 devices, 22 nets, 128 resistors, 65 capacitors\nc             34 devices,   22 nodes,    0 resistors,   65 capacitors, 16.49 fF\nrc            34 devices,  130 nodes,  128 resistors,   65 capacitors, 16.49 fF\n" \
  -result {no error}

test command-3 {defects go to stderr and the report} -setup {
    set rc [edit [kit $text(c)] "\nC51 CLK VSS 0.06918f\n" "\nC51 CLK VSS 0.16918f\n"]
    set alcorn::root [tree [kit $text(lvs)] [kit $text(c)] $rc]
} -body {
    set message [flowerror {alcorn::cmd::check sg13g2_dfrbp_1}]
    list $message [lrange [split [alcorn::readfile [alcorn::path build check sg13g2_dfrbp_1.txt]] \n] 0 1]
} -cleanup {
    set alcorn::root $repository
} -match glob -errorOutput "capacitance: */build/extract/rc/sg13g2_dfrbp_1.spice: CLK: 0.52121 fF against 0.42121 fF in */build/extract/c/sg13g2_dfrbp_1.spice (+23.7%)\ncapacitance: *: VSS: 5.2351 fF against 5.1351 fF in * (+1.9%)\n" \
  -result {{sg13g2_dfrbp_1: 2 defects} {{sg13g2_dfrbp_1: 2 defects} {capacitance: *: CLK: *}}}

test command-4 {Magic's port order fails against the kit} -setup {
    set alcorn::root [tree $text(lvs) $text(c) $text(c)]
} -body {
    flowerror {alcorn::cmd::check sg13g2_dfrbp_1}
} -cleanup {
    set alcorn::root $repository
} -match glob -result {sg13g2_dfrbp_1: 2 defects} \
  -errorOutput "ports: */c/sg13g2_dfrbp_1.spice: D Q CLK VSS RESET_B Q_N VDD: not in*\nports: */rc/sg13g2_dfrbp_1.spice: D Q CLK *\n"

test command-5 {a missing netlist} -setup {
    set alcorn::root [tree [kit $text(lvs)] "" [kit $text(rc)]]
} -body {
    flowerror {alcorn::cmd::check sg13g2_dfrbp_1}
} -cleanup {
    set alcorn::root $repository
} -match glob -result {*/build/extract/c/sg13g2_dfrbp_1.spice: cannot be read}

# REDUCED NETLISTS
# A reduced netlist that the extraction lists is checked like the RC one.
proc reduced {text} {
    set root [tree [kit $::text(lvs)] [kit $::text(c)] [kit $::text(assembled)]]
    alcorn::writefile [file join $root build extract ticer 0.1p sg13g2_dfrbp_1.spice] $text
    set list [file join $root build extract sg13g2_dfrbp_1.list]
    alcorn::writefile $list "[alcorn::readfile $list]ticer 0.1p build/extract/ticer/0.1p/sg13g2_dfrbp_1.spice\n"
    return $root
}

test reduced-1 {a clean reduction passes and is counted} -setup {
    set path [variant assembled.spice [kit $text(assembled)]]
    set alcorn::root [reduced [lindex [alcorn::ticer::netlist $path 1e-13] 0]]
} -body {
    alcorn::cmd::check sg13g2_dfrbp_1
    lindex [split [alcorn::readfile [alcorn::path build check sg13g2_dfrbp_1.txt]] \n] 4
} -cleanup {
    set alcorn::root $repository
} -match glob -output "*\nticer 0.1p    34 devices,   84 nodes,  130 resistors,  263 capacitors, 16.49 fF\n" \
  -result {ticer 0.1p    34 devices,   84 nodes,  130 resistors,  263 capacitors, 16.49 fF}

test reduced-2 {a reduction that lost a capacitor fails by name} -setup {
    set path [variant assembled.spice [kit $text(assembled)]]
    set text(reduced) [lindex [alcorn::ticer::netlist $path 1e-13] 0]
    regsub -line {^C0 .*$} $text(reduced) "" text(reduced)
    set alcorn::root [reduced $text(reduced)]
} -body {
    flowerror {alcorn::cmd::check sg13g2_dfrbp_1}
} -cleanup {
    set alcorn::root $repository
} -match glob -result {sg13g2_dfrbp_1: * defects} \
  -errorOutput "capacitance: */ticer/0.1p/sg13g2_dfrbp_1.spice: *"

test list-1 {a garbled line of the extraction's list names the file and line} -setup {
    set alcorn::root [tree [kit $text(lvs)] [kit $text(c)] [kit $text(c)]]
    set list [file join $alcorn::root build extract sg13g2_dfrbp_1.list]
    alcorn::writefile $list "[alcorn::readfile $list]ticer build/extract/ticer/x.spice\n"
} -body {
    flowerror {alcorn::cmd::check sg13g2_dfrbp_1}
} -cleanup {
    set alcorn::root $repository
} -match glob -result {*/build/extract/sg13g2_dfrbp_1.list:4: cannot parse 'ticer build/extract/ticer/x.spice'}

test list-2 {a list without the C-only netlist} -setup {
    set alcorn::root [tree [kit $text(lvs)] [kit $text(c)] [kit $text(c)]]
    alcorn::writefile [file join $alcorn::root build extract sg13g2_dfrbp_1.list] "lvs - build/extract/lvs/sg13g2_dfrbp_1.spice\n"
} -body {
    flowerror {alcorn::cmd::check sg13g2_dfrbp_1}
} -cleanup {
    set alcorn::root $repository
} -match glob -result {*/build/extract/sg13g2_dfrbp_1.list: no LVS or C-only netlist listed}

test list-3 {no list at all} -setup {
    set alcorn::root [tree [kit $text(lvs)] [kit $text(c)] [kit $text(c)]]
    file delete [file join $alcorn::root build extract sg13g2_dfrbp_1.list]
} -body {
    flowerror {alcorn::cmd::check sg13g2_dfrbp_1}
} -cleanup {
    set alcorn::root $repository
} -match glob -result {*/build/extract/sg13g2_dfrbp_1.list: cannot be read}

file delete -force $scratch
unset -nocomplain text checkdir tolerance scratch clock repository
cleanupTests
