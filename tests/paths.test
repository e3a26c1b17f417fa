source [file join [file dirname [info script]] helpers.tcl]
set globals [info globals]

set cases [file join $casedir verify]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-paths-[pid]]
file delete -force $scratch
file mkdir $scratch
set repository $alcorn::root
set searchpath $env(PATH)
set workfolder [pwd]
set recorded [alcorn::readfile [file join $cases paths.out]]
set library [file join $cases tiny.lib]
set cell [alcorn::cell::load sg13g2_dfrbp_1]
set flops [alcorn::paths::block flops sg13g2_dfrbp_1]
set gated [alcorn::paths::block gated sg13g2_dfrbp_1]
set blockctx [dict create cell $cell corner typ_1p50V_125C vdd 1.50 temp 125 section mos_tt \
    levels {in 0.5 out 0.5 low 0.2 high 0.8} netlist [file join $scratch nokit.spice] \
    options [dict get [alcorn::config spice] options] maxstep 50e-12]

# The recorded log with lines from first to last replaced
proc edited {first last args} {
    set lines [split $::recorded \n]
    return [join [lreplace $lines $first-1 $last-1 {*}$args] \n]
}

# Nets of a SPEF as net -> {total TOTAL caps {...} resistors {...}}
proc spefnets {text} {
    set result {}
    set net {}
    set section {}
    foreach line [split $text \n] {
        if {[regexp {^\*D_NET (\S+) (\S+)$} $line -> net total]} {
            dict set result $net total $total
            dict set result $net caps {}
            dict set result $net resistors {}
        } elseif {[regexp {^\*(CONN|CAP|RES|END)$} $line -> section]} {
            continue
        } elseif {$net ne {} && [regexp {^\d+ (\S+) (\S+)(?: (\S+))?$} $line -> first second third]} {
            switch -- $section {
                CAP {dict set result $net caps [linsert [dict get $result $net caps] end $second]}
                RES {dict set result $net resistors [linsert [dict get $result $net resistors] end $third]}
            }
        }
    }
    return $result
}

# STAND-INS
# The sta stand-in refuses a library that it cannot read from its working
# folder, as the real one does, and prints the given log. The jobs stand-in
# gives every job an output with the given figures and its done file.
proc fakesta {name pathslog sdflog} {
    set bin [file join $::scratch $name bin]
    alcorn::writefile [file join $bin sta] [join [list "#!/bin/sh" \
        {for library in $(sed -n 's/^read_liberty //p' "$3"); do} \
        {    if [ ! -r "$library" ]; then echo "Error: cannot read file $library."; exit 1; fi} \
        done \
        {case "$3" in} \
        "    paths.tcl) cat '$pathslog' ;;" \
        "    sdf.tcl) cat '$sdflog' ;;" \
        {    *) echo "Error: no log for $3"; exit 1 ;;} \
        esac] \n]\n
    file attributes [file join $bin sta] -permissions 0755
    set ::env(PATH) $bin:$::searchpath
}

proc fakeflow {name figures {pathslog {}} {sdflog {}}} {
    if {$pathslog eq {}} {
        set pathslog [file join $::cases paths.out]
    }
    if {$sdflog eq {}} {
        set sdflog [file join $::cases sdf.out]
    }
    set root [file join $::scratch $name]
    file delete -force $root
    file mkdir $root
    foreach folder {cells decks} {
        file link -symbolic [file join $root $folder] [file join $::repository $folder]
    }
    set alcorn::root $root
    fakesta $name $pathslog $sdflog
    set ::figures $figures
    rename ::alcorn::char::context ::alcorn::char::realcontext
    rename ::alcorn::jobs::run ::alcorn::jobs::realrun
    proc ::alcorn::char::context {cellname corner} {
        return $::blockctx
    }
    proc ::alcorn::jobs::run {dirs {workers 0}} {
        foreach dir $dirs {
            set lines [lmap {name value} $::figures {format "%-20s=  %.10g" $name $value}]
            alcorn::writefile [file join $dir out.txt] "[join $lines \n]\nsettled = 1\n"
            alcorn::writefile [file join $dir done] ""
        }
    }
    return [file join $root build verify typ_1p50V_125C sg13g2_dfrbp_1]
}

proc restore {} {
    rename ::alcorn::char::context {}
    rename ::alcorn::jobs::run {}
    rename ::alcorn::char::realcontext ::alcorn::char::context
    rename ::alcorn::jobs::realrun ::alcorn::jobs::run
    set alcorn::root $::repository
    set ::env(PATH) $::searchpath
    cd $::workfolder
}

# ngspice figures in s from OpenSTA's arrivals in ns, each divided by its factor
proc simulated {factors} {
    set arrivals {0.22371 0.24414 0.21578 0.23978 0.28975 0.31281}
    set result {}
    set k 0
    foreach arrival $arrivals factor $factors {
        lappend result p$k [expr {$factor eq "" ? 0.3e-9 : $arrival / $factor * 1e-9}]
        incr k
    }
    return $result
}

# Columns of the report rows: path, error and verdict
proc columns {rows} {
    lmap row $rows {
        set fields [split $row |]
        list [string trim [lindex $fields 1]] [string trim [lindex $fields 4]] [string trim [lindex $fields 5]]
    }
}

# Paths 0 to 3 lie just inside and just past 10 % on either side. Paths 4
# and 5 see 0.3 ns in ngspice, so their errors are (0.28975 - 0.3) / 0.3
# and (0.31281 - 0.3) / 0.3.
set edges [simulated {1.099 1.101 0.901 0.899 {} {}}]
set exact [simulated {1 1 1 1 1 1}]

# SPEF
test spef-1 {total capacitance of two nets by hand} -body {
    # CLK: 0.012 + 3 x 0.004, qn1: 0.030 + 0.008
    set nets [spefnets [alcorn::paths::spef $flops]]
    list [dict get $nets CLK total] [dict get $nets qn1 total]
} -result {0.024 0.038}

test spef-2 {every net's total is the sum of its pieces, one resistor per branch} -body {
    set problems {}
    dict for {net parts} [spefnets [alcorn::paths::spef $flops]] {
        set sum [tcl::mathop::+ {*}[dict get $parts caps]]
        if {abs($sum - [dict get $parts total]) > 1e-9} {
            lappend problems "$net: total [dict get $parts total], pieces $sum"
        }
        set loads [llength [dict get $flops nets $net loads]]
        if {[llength [dict get $parts resistors]] != $loads + 1} {
            lappend problems "$net: [llength [dict get $parts resistors]] resistors for $loads loads"
        }
    }
    list [lsort [dict keys [dict get $flops nets]]] $problems
} -result {{CLK DIN Q2 Q3 RST q1 qn1} {}}

test spef-3 {units of the SPEF header} -body {
    regexp -all -inline -line {^\*[TCRL]_UNIT .*$} [alcorn::paths::spef $flops]
} -result {{*T_UNIT 1 NS} {*C_UNIT 1 PF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY}}

# SPICE OF THE BLOCK
test blockspice-1 {the deck holds the same wires as the SPEF} -body {
    set deck [alcorn::paths::spice $blockctx $flops [list [dict get $blockctx netlist]]]
    set nets [spefnets [alcorn::paths::spef $flops]]
    set problems {}
    dict for {net parts} $nets {
        set farads 0.0
        set ohms {}
        foreach {whole kind value} [regexp -all -inline -line "^(\[RC\])${net}_\\d+ \\S+ \\S+ (\\S+)\$" $deck] {
            if {$kind eq "C"} {
                set farads [expr {$farads + [alcorn::number $value]}]
            } else {
                lappend ohms $value
            }
        }
        if {abs($farads - 1e-12 * [dict get $parts total]) > 1e-21} {
            lappend problems "$net: $farads F in SPICE, [dict get $parts total] pF in SPEF"
        }
        if {$ohms ne [dict get $parts resistors]} {
            lappend problems "$net: $ohms ohm in SPICE, [dict get $parts resistors] in SPEF"
        }
    }
    set problems
} -result {}

test blockspice-2 {register pins are wired through their nets, Q_N of ff2 is left open} -body {
    set deck [alcorn::paths::spice $blockctx $flops [list [dict get $blockctx netlist]]]
    regexp -all -inline -line {^(?:Xff2 .*|Rq1_\d .*|CQ2 .*)$} $deck
} -result {{Xff2 n_ff2_Q n_ff2_Q_N n_ff2_CLK n_ff2_D n_ff2_RESET_B VDD VSS sg13g2_dfrbp_1} {Rq1_0 n_ff1_Q w_q1_1 250} {Rq1_1 w_q1_1 n_ff2_D 250} {CQ2 n_Q2 0 5f}}

test blockspice-3 {the output load is the same in OpenSTA and ngspice} -body {
    set script [alcorn::paths::stascript $flops block.lib block.spef]
    set deck [alcorn::paths::spice $blockctx $flops [list [dict get $blockctx netlist]]]
    lmap port {Q2 Q3} {
        regexp -line "^set_load (\\S+) \\\[get_ports $port\\\]\$" $script -> load
        regexp -line "^C$port n_$port 0 (\\S+)\$" $deck -> capacitor
        expr {abs($load * 1e-12 - [alcorn::number $capacitor]) < 1e-21}
    }
} -result {1 1}

test blockspice-4 {each path of the script is numbered as in the plan} -body {
    set lines [split [alcorn::paths::stascript $flops block.lib block.spef] \n]
    set problems {}
    set k 0
    foreach path [dict get $flops plan] {
        set at [lsearch -exact $lines "puts \"@@path $k\""]
        if {$at < 0 || [lindex $lines $at+1] ne "report_checks -path_delay max -unconstrained [lindex $path 6] -format full -digits 5"} {
            lappend problems $k
        }
        incr k
    }
    list $k $problems
} -result {6 {}}

# ARRIVALS
test arrivals-1 {the recorded log gives the first arrival of each path} -body {
    alcorn::paths::arrivals $recorded paths.log
} -result {0 0.22371 1 0.24414 2 0.21578 3 0.23978 4 0.28975 5 0.31281}

test arrivals-2 {an OpenSTA warning names the log and line} -body {
    flowerror {
        alcorn::paths::arrivals [edited 1 1 {Warning 1648: block.spef line 24, instance ff4:D not found.} {@@path 0}] paths.log
    }
} -result {paths.log:1: OpenSTA: Warning 1648: block.spef line 24, instance ff4:D not found.}

test arrivals-3 {a garbled arrival names the log and line} -body {
    flowerror {alcorn::paths::arrivals [edited 42 42 {              0.244l4   data arrival time}] paths.log}
} -result {paths.log:42: '0.244l4' is not a number}

test arrivals-4 {an arrival before the first path} -body {
    flowerror {alcorn::paths::arrivals [edited 1 1] paths.log}
} -result {paths.log:13: an arrival time outside a path}

test arrivals-5 {a path without an arrival names the log and line} -body {
    # path 1 as OpenSTA reports a path it cannot find
    flowerror {alcorn::paths::arrivals [edited 30 56 {No paths found.} {}] paths.log}
} -match glob -result {paths.log:*: *}

# TIMED PATHS
# OpenSTA and ngspice are stand-ins here, so the rule is judged on known
# figures.
test timed-1 {just inside and just past 10 % on either side} -setup {
    fakeflow edges $edges
} -body {
    lassign [alcorn::paths::run sg13g2_dfrbp_1 typ_1p50V_125C $library] failed rows
    list $failed {*}[columns $rows]
} -cleanup {
    restore
} -result {2 {{CLK rise to ff2/D rise} {+9.90 %} pass} {{CLK rise to ff3/D fall} {+10.10 %} FAIL} {{CLK rise to ff2/D fall} {-9.90 %} pass} {{CLK rise to ff3/D rise} {-10.10 %} FAIL} {{RST fall to ff2/D fall} {-3.42 %} pass} {{RST fall to ff3/D rise} {+4.27 %} pass}}

test timed-2 {the deck measures each path from its port to its D pin} -setup {
    set dir [fakeflow measures $exact]
} -body {
    alcorn::paths::run sg13g2_dfrbp_1 typ_1p50V_125C $library
    regexp -all -inline -line {^meas tran .*$} [alcorn::readfile [file join $dir paths ngspice deck.sp]]
} -cleanup {
    restore
} -result {{meas tran p0 trig v(n_CLK) val=0.75 rise=1 targ v(n_ff2_D) val=0.75 rise=1} {meas tran p1 trig v(n_CLK) val=0.75 rise=1 targ v(n_ff3_D) val=0.75 fall=1} {meas tran p2 trig v(n_CLK) val=0.75 rise=2 targ v(n_ff2_D) val=0.75 fall=1} {meas tran p3 trig v(n_CLK) val=0.75 rise=2 targ v(n_ff3_D) val=0.75 rise=1} {meas tran p4 trig v(n_RST) val=0.75 fall=1 targ v(n_ff2_D) val=0.75 fall=2} {meas tran p5 trig v(n_RST) val=0.75 fall=1 targ v(n_ff3_D) val=0.75 rise=2}}

test timed-3 {the paths step fails on two misses and writes its report} -setup {
    set dir [fakeflow step $edges]
} -body {
    list [flowerror {alcorn::cmd::paths sg13g2_dfrbp_1 typ_1p50V_125C --block flops --library $library}] \
        [file exists [file join $dir paths.md]]
} -cleanup {
    restore
} -match glob -output "*| CLK rise to ff3/D rise | 0.2398 | 0.2667 | -10.10 % | FAIL |*" \
    -result {{sg13g2_dfrbp_1 typ_1p50V_125C: 2 timed paths miss} 1}

test timed-4 {the paths step passes when every path agrees} -setup {
    fakeflow agree $exact
} -body {
    flowerror {alcorn::cmd::paths sg13g2_dfrbp_1 typ_1p50V_125C --block flops --library $library}
} -cleanup {
    restore
} -match glob -output "*| RST fall to ff3/D rise | 0.3128 | 0.3128 | ?0.00 % | pass |*" -result {no error}

test timed-5 {a path without an arrival is named} -setup {
    set logfile [file join $scratch nopath.log]
    alcorn::writefile $logfile [edited 86 112 {No paths found.} {}]
    fakeflow nopath $exact $logfile
} -body {
    flowerror {alcorn::paths::run sg13g2_dfrbp_1 typ_1p50V_125C $library}
} -cleanup {
    restore
} -match glob -result "[file join $scratch nopath build verify typ_1p50V_125C sg13g2_dfrbp_1 paths paths.log]*path 3*"

test timed-6 {a warning in the SDF read-back names the log and line} -setup {
    set logfile [file join $scratch sdfwarning.log]
    alcorn::writefile $logfile "Warning 195: block.sdf line 7, instance ff4 not found.\n[alcorn::readfile [file join $cases sdf.out]]"
    fakeflow sdfwarning $exact {} $logfile
} -body {
    flowerror {alcorn::paths::run sg13g2_dfrbp_1 typ_1p50V_125C $library}
} -cleanup {
    restore
} -result "[file join $scratch sdfwarning build verify typ_1p50V_125C sg13g2_dfrbp_1 paths sdf.log]:1: OpenSTA: Warning 195: block.sdf line 7, instance ff4 not found."

test timed-7 {the paths step names a missing library} -setup {
    fakeflow nolibrary $exact
} -body {
    flowerror {alcorn::cmd::paths sg13g2_dfrbp_1 typ_1p50V_125C --block flops --library [file join $scratch nokit.lib]}
} -cleanup {
    restore
} -match glob -result "*[file join $scratch nokit.lib]*"

test timed-8 {a library named relative to the working folder is found} -setup {
    fakeflow relative $exact
    cd $cases
} -body {
    flowerror {alcorn::cmd::paths sg13g2_dfrbp_1 typ_1p50V_125C --block flops --library tiny.lib}
} -cleanup {
    restore
} -match glob -output * -result {no error}

# THE GATED BLOCK
# A clock gate drives two flip-flops and a latch; the recorded logs are
# OpenSTA's on the committed typ_1p50V_25C library.
set gatedlog [file join $cases gated-paths.out]
set gatedsdf [file join $cases gated-sdf.out]
set cells [file join $cases tinycells.lib]

# Checked netlists of the clock gate and the latch in the stand-in root
proc checkedkinds {root} {
    foreach kind {sg13g2_lgcp_1 sg13g2_dlhq_1} {
        alcorn::writefile [file join $root build extract rc $kind.spice] "* $kind\n"
        alcorn::writefile [file join $root build check $kind.txt] "$kind: pass\n"
    }
}

proc gatedfigures {factor} {
    set result {}
    dict for {k arrival} [alcorn::paths::arrivals [alcorn::readfile $::gatedlog] gated-paths.out] {
        lappend result p$k [expr {$arrival / $factor * 1e-9}]
    }
    return $result
}

test block-1 {an unknown block is a usage error} -body {
    list [catch {alcorn::paths::block nokit sg13g2_dfrbp_1} message options] $message [dict get $options -errorcode]
} -result {1 {--block must be flops or gated, not 'nokit'} {ALCORN USAGE}}

test gated-1 {the clock gate clocks both flip-flops and the latch, Q_N of ff2 is left open} -body {
    regexp -all -inline -line {^  sg13g2_\S+ \S+ \(.*\);$} [alcorn::paths::verilog $gated]
} -result {{  sg13g2_lgcp_1 cg (.CLK(CLK), .GATE(EN), .GCLK(gclk));} {  sg13g2_dfrbp_1 ff1 (.CLK(gclk), .D(DIN), .RESET_B(RST), .Q(q1), .Q_N(qn1));} {  sg13g2_dfrbp_1 ff2 (.CLK(gclk), .D(q1), .RESET_B(RST), .Q(Q2), .Q_N());} {  sg13g2_dlhq_1 lat (.GATE(gclk), .D(qn1), .Q(Q3));}}

test gated-2 {the gated clock's total by hand, and the ports} -body {
    # gclk: 0.012 + 3 x 0.004
    set text [alcorn::paths::spef $gated]
    regexp {\*PORTS\n(.*?)\n\n} $text -> ports
    list [dict get [spefnets $text] gclk total] [split $ports \n]
} -result {0.024 {{CLK I} {EN I} {RST I} {DIN I} {Q2 O} {Q3 O}}}

test gated-3 {the deck includes each cell kind once and holds GATE of the clock gate high} -body {
    set deck [alcorn::paths::spice $blockctx $gated {ff.spice cg.spice lat.spice}]
    regexp -all -inline -line {^(?:\.include .*|Xcg .*|Xlat .*|VEN .*)$} $deck
} -result {{.include ff.spice} {.include cg.spice} {.include lat.spice} {Xcg n_cg_GCLK n_cg_CLK n_cg_GATE VDD VSS sg13g2_lgcp_1} {Xlat n_lat_Q n_lat_D n_lat_GATE VDD VSS sg13g2_dlhq_1} {VEN n_EN 0 1.5}}

test gated-4 {both libraries are read, and the latch path runs through its enable} -body {
    set lines [split [alcorn::paths::stascript $gated {ff.lib others.lib} block.spef] \n]
    list [lrange $lines 0 1] [lindex $lines [expr {[lsearch -exact $lines {puts "@@path 6"}] + 1}]] \
        [llength [dict get $gated plan]]
} -result {{{read_liberty ff.lib} {read_liberty others.lib}} {report_checks -path_delay max -unconstrained -through lat/GATE -rise_to Q3 -format full -digits 5} 7}

test gated-5 {every path agrees, the latch's Q3 is its last rise, and the other cells come under a name of their own} -setup {
    set dir [fakeflow gated [gatedfigures 1.0] $gatedlog $gatedsdf]
    checkedkinds $alcorn::root
} -body {
    lassign [alcorn::paths::run sg13g2_dfrbp_1 typ_1p50V_125C $library gated $cells] failed rows libraries
    set others [alcorn::readfile [file join $dir gated others.lib]]
    list $failed [lindex [columns $rows] end] [lmap path $libraries {file tail $path}] \
        [join [regexp -all -inline -line {^(?:library|  cell) \([^)]*\)} $others] |] \
        [regexp -inline -line {^meas tran p6 .*$} [alcorn::readfile [file join $dir gated ngspice deck.sp]]]
} -cleanup {
    restore
} -result {0 {{CLK rise to Q3 rise} {+0.00 %} pass} {tiny.lib others.lib} {library (tinycells_others)|  cell (sg13g2_dlhq_1)|  cell (sg13g2_lgcp_1)} {{meas tran p6 trig v(n_CLK) val=0.75 rise=4 targ v(n_Q3) val=0.75 rise=LAST}}}

test gated-6 {paths 11 % slow in ngspice all miss} -setup {
    fakeflow gatedslow [gatedfigures 0.89] $gatedlog $gatedsdf
    checkedkinds $alcorn::root
} -body {
    lassign [alcorn::paths::run sg13g2_dfrbp_1 typ_1p50V_125C $library gated $cells] failed rows
    list $failed [lsort -unique [lmap row [columns $rows] {lindex $row 1}]]
} -cleanup {
    restore
} -result {7 {{-11.00 %}}}

test gated-7 {a missing library of the other cells is named before anything runs} -setup {
    set dir [fakeflow gatednoothers [gatedfigures 1.0] $gatedlog $gatedsdf]
    checkedkinds $alcorn::root
} -body {
    list [flowerror {alcorn::paths::run sg13g2_dfrbp_1 typ_1p50V_125C $library gated [file join $scratch nokit.lib]}] \
        [file exists [file join $dir gated ngspice]]
} -cleanup {
    restore
} -result [list "[file join $scratch nokit.lib]: no library of sg13g2_dlhq_1 and sg13g2_lgcp_1 at typ_1p50V_125C" 0]

test gated-8 {a cell kind whose netlist has not passed its check stops the run} -setup {
    fakeflow gatedunchecked [gatedfigures 1.0] $gatedlog $gatedsdf
    checkedkinds $alcorn::root
    file delete [file join $alcorn::root build check sg13g2_dlhq_1.txt]
} -body {
    flowerror {alcorn::paths::run sg13g2_dfrbp_1 typ_1p50V_125C $library gated $cells}
} -cleanup {
    restore
} -match glob -result "*sg13g2_dlhq_1.txt: sg13g2_dlhq_1 has not passed bin/alcorn check since its netlist was written"

# SUBSET OF A LIBRARY
test subset-1 {the cells asked for, in that order, under the library's name with _others} -body {
    join [regexp -all -inline -line {^(?:library|  cell) \([^)]*\)} [alcorn::paths::subset [alcorn::readfile $cells] {sg13g2_lgcp_1 sg13g2_dlhq_1} tinycells.lib]] |
} -result {library (tinycells_others)|  cell (sg13g2_lgcp_1)|  cell (sg13g2_dlhq_1)}

test subset-2 {the same the other way round, each cell whole} -body {
    set text [alcorn::paths::subset [alcorn::readfile $cells] {sg13g2_dlhq_1 sg13g2_lgcp_1} tinycells.lib]
    list [join [regexp -all -inline -line {^  cell \([^)]*\)} $text] |] [regexp -all -line {^    pin } $text] [string equal [string range $text end-5 end] "  \}\n\}\n"]
} -result {{  cell (sg13g2_dlhq_1)|  cell (sg13g2_lgcp_1)} 2 1}

test subset-3 {a cell the library lacks is named with the file} -body {
    flowerror {alcorn::paths::subset [alcorn::readfile $cells] {sg13g2_lgcp_1 sg13g2_dllrq_1} tinycells.lib}
} -result {tinycells.lib: no cell sg13g2_dllrq_1}

test subset-4 {a cell group that is never closed} -body {
    set text "[string range [alcorn::readfile $cells] 0 end-6]\}\n"
    flowerror {alcorn::paths::subset $text {sg13g2_dlhq_1} tinycells.lib}
} -result {tinycells.lib:40: cell sg13g2_dlhq_1 is not closed}

test subset-5 {a file without a library group} -body {
    flowerror {alcorn::paths::subset "  cell (sg13g2_lgcp_1) \{\n  \}\n" {sg13g2_lgcp_1} garbled.lib}
} -result {garbled.lib: no library group with cells}

# CLEANUP
foreach name {edited spefnets fakesta fakeflow restore simulated columns checkedkinds gatedfigures} {
    rename $name {}
}
file delete -force $scratch
apply {{keep} {
    foreach name [info globals] {
        if {$name ni $keep} {
            unset ::$name
        }
    }
}} $globals
cleanupTests
