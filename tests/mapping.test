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

unset stat
cleanupTests
