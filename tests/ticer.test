source [file join [file dirname [info script]] helpers.tcl]

set checkdir [file join $casedir check]

proc netlist {lines} {
    alcorn::spice::parse [join [list ".subckt top A B Y VDD VSS" {*}$lines ".ends"] \n] top.spice
}

# Conductance and capacitance between two nodes of a reduced network,
# as ohm and fF rounded for comparison
proc between {network first second} {
    set result {}
    foreach {kind scale} {conductance 1 capacitance 1e15} {
        if {[dict exists $network $kind $first $second]} {
            set value [dict get $network $kind $first $second]
            lappend result [format %.6g [expr {$kind eq "conductance" ? 1.0 / $value : $value * $scale}]]
        } else {
            lappend result -
        }
    }
    return $result
}

# HAND CALCULATION
# Ladder A -100- m -300- B with 2 fF from m to VSS. The time constant of
# m is 2 fF / (1/100 + 1/300 S) = 0.15 ps. Eliminated, it leaves
# 100 + 300 = 400 ohm from A to B, and its 2 fF goes 3/4 to A (1.5 fF)
# and 1/4 to B (0.5 fF), the shares of 1/100 and 1/300 in their sum.
set ladder {"R1 A m 100" "R2 m B 300" "C1 m VSS 2f"}

test ladder-1 {the middle node's time constant} -body {
    format %.6g [alcorn::ticer::constant [alcorn::ticer::network [netlist $ladder]] m]
} -result 1.5e-13

test ladder-2 {eliminated: 400 ohm from A to B, 1.5 fF on A and 0.5 fF on B} -body {
    set network [alcorn::ticer::reduce [netlist $ladder] 0.2e-12]
    list [dict get $network eliminated] [between $network A B] [between $network A VSS] [between $network B VSS]
} -result {m {400 -} {- 1.5} {- 0.5}}

test ladder-3 {the reduced cards} -body {
    alcorn::ticer::cards [alcorn::ticer::reduce [netlist $ladder] 0.2e-12]
} -result {{R0 A B 400} {C0 A VSS 1.5f} {C1 B VSS 0.5f}}

test tau-1 {a node just below tau is eliminated} -body {
    dict get [alcorn::ticer::reduce [netlist $ladder] [expr {1.5e-13 * (1 + 1e-6)}]] eliminated
} -result m

test tau-2 {a node just above tau is kept} -body {
    set network [alcorn::ticer::reduce [netlist $ladder] [expr {1.5e-13 * (1 - 1e-6)}]]
    list [dict get $network eliminated] [between $network A m] [between $network m VSS]
} -result {{} {100 -} {- 2}}

# KEPT NODES
test fixed-1 {a port is never eliminated, whatever its time constant} -body {
    set network [alcorn::ticer::reduce [netlist {"R1 A Y 100" "R2 Y B 300"}] 1.0]
    list [dict get $network eliminated] [between $network A Y] [between $network Y B]
} -result {{} {100 -} {300 -}}

test fixed-2 {a device terminal is never eliminated, whatever its time constant} -body {
    set network [alcorn::ticer::reduce [netlist {"R1 A g 100" "R2 g B 300"
        "X0 Y g VSS VSS sg13_lv_nmos w=0.42u l=0.13u"}] 1.0]
    list [dict get $network eliminated] [dict get $network inner]
} -result {{} {}}

test fixed-3 {a node that no resistor reaches is kept} -body {
    dict get [alcorn::ticer::reduce [netlist {"R1 A B 100" "C1 lone VSS 1f"}] 1.0] eliminated
} -result {}

# COUPLING
# With 1 fF from m to the port Y of another net, m's time constant is
# 3 fF / (1/100 + 1/300 S) = 0.225 ps, and Y gets 0.75 fF from A and
# 0.25 fF from B.
test coupling-1 {a coupling capacitor counts in the time constant} -body {
    set network [alcorn::ticer::network [netlist [concat $ladder {"C2 m Y 1f"}]]]
    format %.6g [alcorn::ticer::constant $network m]
} -result 2.25e-13

test coupling-2 {a coupling capacitor is shared out to the other net by conductance} -body {
    set network [alcorn::ticer::reduce [netlist [concat $ladder {"C2 m Y 1f"}]] 0.3e-12]
    list [between $network A Y] [between $network B Y] [between $network A VSS]
} -result {{- 0.75} {- 0.25} {- 1.5}}

test coupling-3 {a share that would join a neighbour to itself is dropped} -body {
    set network [alcorn::ticer::reduce [netlist {"R1 A m 100" "R2 m B 300" "C1 m A 2f"}] 1.0]
    list [between $network A B] [dict exists $network capacitance A A]
} -result {{400 0.5} 0}

# ORDER
# Chain A -100- p -100- q -100- B. The quicker node goes first; the other
# then sees the first one's capacitance and the joined resistor, and its
# time constant rises to 0.2 ps, above tau (0.15 ps).
proc chain {pc qc} {
    netlist [list "R1 A p 100" "R2 p q 100" "R3 q B 100" "C1 p VSS ${pc}f" "C2 q VSS ${qc}f"]
}

test order-1 {p quicker than q: p goes, q stays} -body {
    set network [alcorn::ticer::reduce [chain 1 2.5] 0.15e-12]
    list [dict get $network eliminated] [format %.6g [alcorn::ticer::constant $network q]]
} -result {p 2e-13}

test order-2 {q quicker than p: q goes, p stays} -body {
    set network [alcorn::ticer::reduce [chain 2.5 1] 0.15e-12]
    list [dict get $network eliminated] [format %.6g [alcorn::ticer::constant $network p]]
} -result {q 2e-13}

test order-3 {equal time constants go by name} -body {
    dict get [alcorn::ticer::reduce [chain 1 1] 1.0] eliminated
} -result {p q}

# TAU VALUES
test value-1 {SPICE suffixes} -body {
    lmap text {0.1p 10f 2e-13} {format %.6g [alcorn::ticer::tau $text]}
} -result {1e-13 1e-14 2e-13}

test value-2 {a garbled value fails} -body {
    flowerror {alcorn::ticer::tau 0.1.p}
} -result "tau: not a number: '0.1.p'"

test value-3 {an unknown suffix fails} -body {
    flowerror {alcorn::ticer::tau 0.1q}
} -result "tau: unknown suffix in '0.1q'"

test value-4 {zero and a negative time fail} -body {
    list [flowerror {alcorn::ticer::tau 0}] [flowerror {alcorn::ticer::tau -1p}]
} -result {{tau: '0' is not a time above zero} {tau: '-1p' is not a time above zero}}

test value-5 {labels in picoseconds} -body {
    lmap tau {1e-14 1e-13 1e-12} {alcorn::ticer::label $tau}
} -result {0.01p 0.1p 1p}

test element-1 {a resistor of zero ohm names the file and line} -body {
    flowerror {alcorn::ticer::network [netlist {"R1 A m 100" "R2 m B 0"}]}
} -result "top.spice:3: R2 has no positive resistance"

test element-2 {a negative capacitor names the file and line} -body {
    flowerror {alcorn::ticer::network [netlist {"R1 A m 100" "C1 m VSS -1f"}]}
} -result "top.spice:3: C1 has a negative capacitance"

# RECORDED NETLIST
# The assembled RC netlist of sg13g2_dfrbp_1, reduced at each tau of the
# report, keeps every netlist rule and each net's capacitance.
set lvs [alcorn::spice::read [file join $checkdir lvs.spice]]
set c [alcorn::spice::read [file join $checkdir c.spice]]
set assembled [file join $checkdir assembled.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-ticer-[pid]]

foreach {number tau} {1 0.01p 2 0.1p 3 1p} {
    test recorded-$number "reduced at $tau, the netlist passes every rule" -body {
        lassign [alcorn::ticer::netlist $assembled [alcorn::ticer::tau $tau]] text eliminated
        set path [file join $scratch reduced.spice]
        alcorn::writefile $path $text
        set reduced [alcorn::spice::read $path]
        list [expr {$eliminated > 0}] [alcorn::check::compare $lvs $c $reduced]
    } -result {1 {}}
}

test recorded-4 {devices and their continuation lines stay as written} -body {
    lassign [alcorn::ticer::netlist $assembled 1e-12] text
    set before [lsearch -all -inline -regexp [split [alcorn::readfile $assembled] \n] {^[X+.]}]
    set after [lsearch -all -inline -regexp [split $text \n] {^[X+.]}]
    expr {$before eq $after}
} -result 1

test recorded-5 {inner nodes only: every port and device terminal remains} -body {
    lassign [alcorn::ticer::netlist $assembled 1.0] text
    set path [file join $scratch all.spice]
    alcorn::writefile $path $text
    set reduced [alcorn::spice::read $path]
    set network [alcorn::ticer::network [alcorn::spice::read $assembled]]
    set kept {}
    foreach element [dict get $reduced elements] {
        foreach node [dict get $element nodes] {
            dict set kept $node 1
        }
    }
    set lost {}
    foreach element [dict get [alcorn::spice::read $assembled] elements] {
        if {[dict get $element kind] ni {X M}} continue
        foreach node [dict get $element nodes] {
            if {![dict exists $kept $node]} {
                lappend lost $node
            }
        }
    }
    list [llength [dict get $network inner]] [lsort -unique $lost]
} -result {46 {}}

# METAL1 ESTIMATE
# Q of sg13g2_dfrbp_1 is drawn in Metal1 alone, as three rectangles in
# the kit GDS (5 nm units): 2629-2712 by 419-631, 2670-2712 by 238-419 and
# 2625-2712 by 118-238, 0.891 um2 and 6.41 um around. With the extraction
# rules (Metal1 to substrate 35.015 aF/um2 and 39.585 aF/um of edge,
# sidewall 28.735 aF/um over the spacing less 0.057 um) that is 285 aF to
# substrate, 161 aF to the VDD strap 0.245 um away over 1.055 um, 34 aF to
# the VDD rail 0.405 um above over 0.415 um, and 70 aF to a_2420_412# 0.18 um
# away over 0.30 um: 551 aF in all, against 579 aF extracted.
test metal1-1 {Q's total in the C-only netlist against the hand estimate} -body {
    set area [expr {(83 * 212 + 42 * 181 + 87 * 120) * 0.005 * 0.005}]
    # the middle rectangle shares 42 units with each of the others
    set edge [expr {(2 * (83 + 212) + 2 * (42 + 181) + 2 * (87 + 120) - 2 * 2 * 42) * 0.005}]
    set sidewall {apply {{space length} {expr {28.735 / ($space - 0.057) * $length}}}}
    set estimate [expr {($area * 35.015 + $edge * 39.585
        + [{*}$sidewall 0.245 1.055] + [{*}$sidewall 0.405 0.415] + [{*}$sidewall 0.18 0.30]) * 1e-18}]
    set total [dict get [alcorn::check::capacitance $lvs $c] Q]
    list [format %.3f [expr {$area}]] [format %.2f $edge] [format %.0f [expr {$estimate * 1e18}]] \
        [expr {$total / $estimate > 0.75 && $total / $estimate < 1.33}]
} -result {0.891 6.41 551 1}

file delete -force $scratch
foreach name {netlist between chain} {
    rename $name {}
}
cleanupTests
