source [file join [file dirname [info script]] helpers.tcl]

set stat {
=== counter ===

       15 wires
       11 cells
        1   sg13g2_a21o_1
        4   sg13g2_dfrbp_1
        2   sg13g2_xnor2_1

}

test counts-1 {cell counts of a stat report} -body {
    alcorn::mapping::counts $stat stat.txt
} -result {sg13g2_a21o_1 1 sg13g2_dfrbp_1 4 sg13g2_xnor2_1 2}

test counts-2 {a report without its cell count fails} -body {
    flowerror {alcorn::mapping::counts "=== counter ===\n 15 wires\n" stat.txt}
} -result {stat.txt: no cell count}

test counts-3 {a garbled line names the file and line} -body {
    flowerror {alcorn::mapping::counts [string map {"4   sg13g2_dfrbp_1" "4x  sg13g2_dfrbp_1"} $stat] stat.txt}
} -result {stat.txt:7: cannot read '4x  sg13g2_dfrbp_1'}

test judge-1 {every flip-flop is the project's} -body {
    alcorn::mapping::judge {sg13g2_a21o_1 1 sg13g2_dfrbp_1 4} sg13g2_dfrbp_1 4 stat.txt
} -result 4

test judge-2 {an internal flip-flop left unmapped fails} -body {
    flowerror {alcorn::mapping::judge {sg13g2_dfrbp_1 3 $_DFF_PN0_ 1} sg13g2_dfrbp_1 4 stat.txt}
} -result {stat.txt: 1 unmapped $_DFF_PN0_}

test judge-3 {one flip-flop short fails} -body {
    flowerror {alcorn::mapping::judge {sg13g2_dfrbp_1 3 sg13g2_a21o_1 2} sg13g2_dfrbp_1 4 stat.txt}
} -result {stat.txt: 3 of the project's cells where 4 flip-flops were expected}

test judge-4 {one too many fails} -body {
    flowerror {alcorn::mapping::judge {sg13g2_dfrbp_1 5} sg13g2_dfrbp_1 4 stat.txt}
} -result {stat.txt: 5 of the project's cells where 4 flip-flops were expected}

test command-1 {a library that is missing fails} -body {
    flowerror {alcorn::cmd::mapping /nonexistent/sg13g2_alcorn_typ_1p50V_25C.lib}
} -result {/nonexistent/sg13g2_alcorn_typ_1p50V_25C.lib: no library to map with}

# TIMING CHECKS
set shiftlog [alcorn::readfile [file join $casedir mapping shift-sta.out]]

test checks-1 {the recorded log holds four checks of each kind} -body {
    alcorn::mapping::checks $shiftlog shift-sta.out
} -result {setup 4 hold 4 recovery 4 removal 4}

test checks-2 {an OpenSTA warning fails naming the line} -body {
    flowerror {alcorn::mapping::checks "$shiftlog\nWarning: shift.v line 9, module nokit not found." shift-sta.out}
} -match glob -result {shift-sta.out:*: OpenSTA: Warning: shift.v line 9, module nokit not found.}

test covered-1 {each kind once per flip-flop} -body {
    alcorn::mapping::covered {setup 4 hold 4 recovery 4 removal 4} 4 log
} -result 4

test covered-2 {a kind short, and one over, fail} -body {
    list [flowerror {alcorn::mapping::covered {setup 4 hold 3 recovery 4 removal 4} 4 log}] \
        [flowerror {alcorn::mapping::covered {setup 4 hold 4 recovery 5 removal 4} 4 log}]
} -result {{log: OpenSTA times 3 hold checks where 4 flip-flops need one each} {log: OpenSTA times 5 recovery checks where 4 flip-flops need one each}}

# The committed sample library with its setup, hold, recovery and removal
# groups taken out, as the sample libraries were before they carried
# them: the shift register maps, and OpenSTA times no check at all.
test shift-unconstrained {a library whose flip-flops carry no constraints fails} -body {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-shift-[pid]]
    file mkdir $dir
    set lines {}
    set skip 0
    foreach line [split [alcorn::readfile [file join [file dirname $casedir] .. liberty sample sg13g2_alcorn_typ_1p50V_25C.lib]] \n] {
        if {[regexp {^        timing_type : (setup|hold|recovery|removal)_rising;$} $line]} {
            set skip 1
            set lines [lrange $lines 0 end-2]
        }
        if {!$skip} {
            lappend lines $line
        } elseif {$line eq "      \}"} {
            set skip 0
        }
    }
    set library [file join $dir sg13g2_alcorn_typ_1p50V_25C.lib]
    alcorn::writefile $library [join $lines \n]
    set message [flowerror {alcorn::mapping::shift $library $dir}]
    file delete -force $dir
    set message
} -match glob -result {*shift-sta.log: OpenSTA times 0 setup checks where 4 flip-flops need one each}

# LATCHES
proc latchlibrary {cells} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-latches-[pid]]
    set lines [list "library (x) \{"]
    foreach {name group} $cells {
        lappend lines "  cell ($name) \{" "    area : 1;" "    $group (IQ, IQN) \{" "    \}" "  \}"
    }
    lappend lines "\}"
    alcorn::writefile [file join $dir x.lib] [join $lines \n]
    return [file join $dir x.lib]
}

test latches-1 {the cells with a latch group, first or last} -body {
    list [alcorn::mapping::latches [latchlibrary {sg13g2_dfrbp_1 ff sg13g2_dlhq_1 latch}]] \
        [alcorn::mapping::latches [latchlibrary {sg13g2_dllrq_1 latch sg13g2_dfrbp_1 ff}]]
} -result {sg13g2_dlhq_1 sg13g2_dllrq_1}

test latches-2 {a library of flip-flops alone holds none} -body {
    alcorn::mapping::latches [latchlibrary {sg13g2_dfrbp_1 ff sg13g2_dfrbp_2 ff}]
} -result {}

test latches-3 {a missing library fails} -body {
    flowerror {alcorn::mapping::latches /nonexistent/x.lib}
} -match glob -result {/nonexistent/x.lib*}

test latches-4 {a latch left unmapped fails by name} -body {
    flowerror {alcorn::mapping::judge {sg13g2_dlhq_1 1 $_DLATCH_NN0_ 1} sg13g2_dlhq_1 2 latches-stat.txt}
} -result {latches-stat.txt: 1 unmapped $_DLATCH_NN0_}

file delete -force [file dirname [latchlibrary {}]]
rename latchlibrary {}
unset shiftlog
unset stat
cleanupTests
