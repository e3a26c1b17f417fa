namespace eval alcorn::paths {
    variable bound 0.10       ;# allowed share between OpenSTA and ngspice
    variable inslew 0.05      ;# ns, at the input ports
}

# THE BLOCKS
# flops: three CELL, ff1 launching Q to ff2 and Q_N to ff3. gated: a clock
# gate (sg13g2_lgcp_1) whose GCLK clocks two CELL and a latch
# (sg13g2_dlhq_1), ff1 launching Q to ff2 and Q_N to the latch. Every net
# is a star of wire resistors and capacitors written once, to SPEF for
# OpenSTA and to SPICE for ngspice. A plan row is port, edge, count, end
# node, its edge, count (or LAST), and OpenSTA's path.
proc alcorn::paths::block {name cellname} {
    variable inslew
    set slew [expr {$inslew * 1e-9}]
    switch -- $name {
        flops {
            return [dict create name flops \
                instances [list ff1 $cellname ff2 $cellname ff3 $cellname] \
                nets {
                    CLK  {driver {port CLK} loads {{ff1 CLK} {ff2 CLK} {ff3 CLK}} trunk 120 branch 180 mid 0.012 pin 0.004}
                    RST  {driver {port RST} loads {{ff1 RESET_B} {ff2 RESET_B} {ff3 RESET_B}} trunk 150 branch 150 mid 0.010 pin 0.003}
                    DIN  {driver {port DIN} loads {{ff1 D}} trunk 100 branch 100 mid 0.004 pin 0.002}
                    q1   {driver {ff1 Q}    loads {{ff2 D}} trunk 250 branch 250 mid 0.020 pin 0.006}
                    qn1  {driver {ff1 Q_N}  loads {{ff3 D}} trunk 300 branch 300 mid 0.030 pin 0.008}
                    Q2   {driver {ff2 Q}    loads {{port Q2}} trunk 50 branch 50 mid 0.003 pin 0.002}
                    Q3   {driver {ff3 Q}    loads {{port Q3}} trunk 50 branch 50 mid 0.003 pin 0.002}
                } \
                outputs {Q2 0.005 Q3 0.005} \
                plan {
                    {CLK rise 1 ff2_D rise 1 {-through ff1/CLK -rise_to ff2/D}}
                    {CLK rise 1 ff3_D fall 1 {-through ff1/CLK -fall_to ff3/D}}
                    {CLK rise 2 ff2_D fall 1 {-through ff1/CLK -fall_to ff2/D}}
                    {CLK rise 2 ff3_D rise 1 {-through ff1/CLK -rise_to ff3/D}}
                    {RST fall 1 ff2_D fall 2 {-from RST -fall_to ff2/D}}
                    {RST fall 1 ff3_D rise 2 {-from RST -rise_to ff3/D}}
                } \
                events [dict create \
                    CLK [list 0 [list [list 2e-9 rise $slew] [list 6e-9 fall $slew] [list 10e-9 rise $slew] [list 14e-9 fall $slew] [list 16e-9 rise $slew]]] \
                    RST [list 0 [list [list 0.5e-9 rise $slew] [list 20e-9 fall $slew]]] \
                    DIN [list 1 [list [list 7e-9 fall $slew] [list 15e-9 rise $slew]]]] \
                stop 24e-9]
        }
        gated {
            # The clear at 20 ns lands while GCLK is low and stays, so the
            # latch opens at 22 ns on a D that changed while it was shut,
            # and its Q3 rise comes from GATE alone.
            return [dict create name gated \
                instances [list cg sg13g2_lgcp_1 ff1 $cellname ff2 $cellname lat sg13g2_dlhq_1] \
                nets {
                    CLK  {driver {port CLK} loads {{cg CLK}} trunk 80 branch 80 mid 0.004 pin 0.002}
                    EN   {driver {port EN}  loads {{cg GATE}} trunk 80 branch 80 mid 0.003 pin 0.002}
                    gclk {driver {cg GCLK}  loads {{ff1 CLK} {ff2 CLK} {lat GATE}} trunk 120 branch 180 mid 0.012 pin 0.004}
                    RST  {driver {port RST} loads {{ff1 RESET_B} {ff2 RESET_B}} trunk 150 branch 150 mid 0.010 pin 0.003}
                    DIN  {driver {port DIN} loads {{ff1 D}} trunk 100 branch 100 mid 0.004 pin 0.002}
                    q1   {driver {ff1 Q}    loads {{ff2 D}} trunk 250 branch 250 mid 0.020 pin 0.006}
                    qn1  {driver {ff1 Q_N}  loads {{lat D}} trunk 300 branch 300 mid 0.030 pin 0.008}
                    Q2   {driver {ff2 Q}    loads {{port Q2}} trunk 50 branch 50 mid 0.003 pin 0.002}
                    Q3   {driver {lat Q}    loads {{port Q3}} trunk 50 branch 50 mid 0.003 pin 0.002}
                } \
                outputs {Q2 0.005 Q3 0.005} \
                plan {
                    {CLK rise 1 ff2_D rise 1 {-through ff1/CLK -rise_to ff2/D}}
                    {CLK rise 1 lat_D fall 1 {-through ff1/CLK -fall_to lat/D}}
                    {CLK rise 2 ff2_D fall 1 {-through ff1/CLK -fall_to ff2/D}}
                    {CLK rise 2 lat_D rise 1 {-through ff1/CLK -rise_to lat/D}}
                    {RST fall 1 ff2_D fall 2 {-from RST -fall_to ff2/D}}
                    {RST fall 1 lat_D rise 2 {-from RST -rise_to lat/D}}
                    {CLK rise 4 Q3 rise LAST {-through lat/GATE -rise_to Q3}}
                } \
                events [dict create \
                    CLK [list 0 [list [list 2e-9 rise $slew] [list 6e-9 fall $slew] [list 10e-9 rise $slew] [list 14e-9 fall $slew] \
                        [list 16e-9 rise $slew] [list 18e-9 fall $slew] [list 22e-9 rise $slew] [list 26e-9 fall $slew]]] \
                    EN [list 1 {}] \
                    RST [list 0 [list [list 0.5e-9 rise $slew] [list 20e-9 fall $slew]]] \
                    DIN [list 1 [list [list 7e-9 fall $slew] [list 15e-9 rise $slew]]]] \
                stop 30e-9]
        }
        default {
            alcorn::usage "--block must be flops or gated, not '$name'"
        }
    }
}

# The three flip-flops keep the folder and report name they had alone
proc alcorn::paths::folder {blockname} {
    return [expr {$blockname eq "flops" ? "paths" : $blockname}]
}

proc alcorn::paths::pinname {end {separator /}} {
    lassign $end owner pin
    return [expr {$owner eq "port" ? $pin : "$owner$separator$pin"}]
}

# Ports by direction, in the order of the nets
proc alcorn::paths::ports {block} {
    set inputs {}
    set outputs {}
    dict for {net wire} [dict get $block nets] {
        if {[lindex [dict get $wire driver] 0] eq "port"} {
            lappend inputs [lindex [dict get $wire driver] 1]
        }
        foreach load [dict get $wire loads] {
            if {[lindex $load 0] eq "port"} {
                lappend outputs [lindex $load 1]
            }
        }
    }
    return [list $inputs $outputs]
}

# The net on each instance pin, by instance and pin
proc alcorn::paths::wiring {block} {
    set result {}
    dict for {net wire} [dict get $block nets] {
        foreach end [concat [list [dict get $wire driver]] [dict get $wire loads]] {
            if {[lindex $end 0] ne "port"} {
                dict set result {*}$end $net
            }
        }
    }
    return $result
}

proc alcorn::paths::verilog {block} {
    lassign [ports $block] inputs outputs
    set nets [dict get $block nets]
    set wires [lmap net [dict keys $nets] {expr {$net in [concat $inputs $outputs] ? [continue] : $net}}]
    set lines [list "module block ([join [concat $inputs $outputs] {, }]);" "  input [join $inputs {, }];" \
        "  output [join $outputs {, }];" "  wire [join $wires {, }];"]
    set wiring [wiring $block]
    dict for {instance cellname} [dict get $block instances] {
        set cell [alcorn::cell::load $cellname]
        set connections [lmap pin [dict keys [dict get $cell pins]] {
            string cat .$pin ( [expr {[dict exists $wiring $instance $pin] ? [dict get $wiring $instance $pin] : {}}] )
        }]
        lappend lines "  $cellname $instance ([join $connections {, }]);"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# SPEF of the star nets, in ohm and pF
proc alcorn::paths::spef {block} {
    lassign [ports $block] inputs outputs
    set lines [list "*SPEF \"IEEE 1481-1998\"" "*DESIGN \"block\"" "*DATE \"\"" "*VENDOR \"\"" \
        "*PROGRAM \"bin/alcorn paths\"" "*VERSION \"1\"" "*DESIGN_FLOW \"\"" "*DIVIDER /" "*DELIMITER :" \
        "*BUS_DELIMITER \[ \]" "*T_UNIT 1 NS" "*C_UNIT 1 PF" "*R_UNIT 1 OHM" "*L_UNIT 1 HENRY" "" \
        "*PORTS" {*}[lmap port $inputs {string cat $port " I"}] {*}[lmap port $outputs {string cat $port " O"}] ""]
    dict for {net wire} [dict get $block nets] {
        dict with wire {}
        set port [expr {[lindex $driver 0] eq "port"}]
        set total [expr {$mid + $pin * [llength $loads]}]
        lappend lines "*D_NET $net [format %.6g $total]" "*CONN"
        lappend lines "[expr {$port ? "*P" : "*I"}] [pinname $driver :] [expr {$port ? "I" : "O"}]"
        foreach load $loads {
            lappend lines "[expr {[lindex $load 0] eq "port" ? "*P" : "*I"}] [pinname $load :] [expr {[lindex $load 0] eq "port" ? "O" : "I"}]"
        }
        lappend lines "*CAP" "1 $net:1 $mid"
        set k 2
        foreach load $loads {
            lappend lines "$k [pinname $load :] $pin"
            incr k
        }
        lappend lines "*RES" "1 [pinname $driver :] $net:1 $trunk"
        set k 2
        foreach load $loads {
            lappend lines "$k $net:1 [pinname $load :] $branch"
            incr k
        }
        lappend lines "*END" ""
    }
    return [join $lines \n]
}

# SPICE of the same block on the extracted cells, one netlist per cell
# kind. An instance pin on no net gets a node of its own.
proc alcorn::paths::spice {ctx block netlists} {
    set wires {}
    dict for {net wire} [dict get $block nets] {
        dict with wire {}
        set hub w_${net}_1
        lappend wires "R${net}_0 n_[pinname $driver _] $hub $trunk" "C${net}_0 $hub 0 ${mid}p"
        set k 1
        foreach load $loads {
            lappend wires "R${net}_$k $hub n_[pinname $load _] $branch" "C${net}_$k n_[pinname $load _] 0 ${pin}p"
            incr k
        }
    }
    dict for {port load} [dict get $block outputs] {
        lappend wires "C$port n_$port 0 [expr {round($load * 1000)}]f"
    }
    set instances {}
    dict for {instance cellname} [dict get $block instances] {
        set connections [lmap port [dict get [alcorn::cell::load $cellname] ports] {
            expr {$port in {VDD VSS} ? $port : "n_${instance}_$port"}
        }]
        lappend instances "X$instance [join $connections] $cellname"
    }
    set sources {}
    dict for {port edges} [dict get $block events] {
        lassign $edges start list
        if {[llength $list] == 0} {
            lappend sources "V$port n_$port 0 [expr {$start ? [dict get $ctx vdd] : 0.0}]"
        } else {
            lappend sources [alcorn::char::pwl $port n_$port $start $list [dict get $ctx vdd]]
        }
    }
    set template [alcorn::readfile [alcorn::path decks block.sp]]
    return [string map [list \
        @TITLE@ "timed paths of the [dict get $block name] block" \
        @MODELS@ [alcorn::pdk libs.tech ngspice models cornerMOSlv.lib] @SECTION@ [dict get $ctx section] \
        @INCLUDES@ [join [lmap netlist $netlists {string cat ".include " $netlist}] \n] \
        @TEMP@ [dict get $ctx temp] @OPTIONS@ [dict get $ctx options] @VDD@ [dict get $ctx vdd] \
        @INSTANCES@ [join $instances \n] @SOURCES@ [join $sources \n] @LOADS@ [join $wires \n] \
        @CONTROL@ @CONTROL@] $template]
}

# PATHS
# Each path starts at a port edge and ends at a register's D pin or an
# output port; the ngspice figure is measured between the two 50 %
# crossings.
proc alcorn::paths::stascript {block libraries spefpath} {
    variable inslew
    lassign [ports $block] inputs outputs
    set data [lmap port $inputs {expr {$port eq "CLK" ? [continue] : $port}}]
    set lines [lmap library $libraries {string cat "read_liberty " $library}]
    lappend lines "read_verilog block.v" "link_design block" \
        "read_spef $spefpath" "create_clock -name clk -period 20 \[get_ports CLK\]" \
        "set_propagated_clock \[all_clocks\]" \
        "set_input_transition $inslew \[get_ports {$inputs}\]" \
        "set_input_delay 0 -clock clk \[get_ports {$data}\]"
    dict for {port load} [dict get $block outputs] {
        lappend lines "set_load $load \[get_ports $port\]"
    }
    lappend lines "set sta_preset_clear_arcs_enabled 1"
    set k 0
    foreach path [dict get $block plan] {
        lappend lines "puts \"@@path $k\"" "report_checks -path_delay max -unconstrained [lindex $path 6] -format full -digits 5"
        incr k
    }
    lappend lines "write_sdf -digits 5 block.sdf" exit
    return [join $lines \n]
}

# The cells of another library that the block needs, under a library name
# of their own, so that OpenSTA finds each cell in one library only. The
# writer puts each cell group at two spaces and closes it on a line of its
# own at the same depth.
proc alcorn::paths::subset {text cellnames source} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^  cell \(}]
    if {$first < 0 || ![regexp {^library \(([^)]+)\) \{$} [lindex $lines [lsearch -regexp $lines {^library \(}]] -> name]} {
        alcorn::fail "$source: no library group with cells"
    }
    set header [lrange $lines 0 $first-1]
    set at [lsearch -regexp $header {^library \(}]
    set header [lreplace $header $at $at "library (${name}_others) \{"]
    set cells {}
    foreach cellname $cellnames {
        set open [lsearch -exact $lines "  cell ($cellname) \{"]
        if {$open < 0} {
            alcorn::fail "$source: no cell $cellname"
        }
        set close [lsearch -exact -start $open $lines "  \}"]
        if {$close < 0} {
            alcorn::fail "$source:[expr {$open + 1}]: cell $cellname is not closed"
        }
        lappend cells {*}[lrange $lines $open $close]
    }
    return "[join [concat $header $cells [list "\}"]] \n]\n"
}
# The SDF that OpenSTA wrote, read back on its own
proc alcorn::paths::sdfscript {libraries} {
    return [join [list {*}[lmap library $libraries {string cat "read_liberty " $library}] "read_verilog block.v" "link_design block" \
        "read_sdf block.sdf" "create_clock -name clk -period 20 \[get_ports CLK\]" \
        "report_checks -path_delay max -unconstrained -format full -digits 5" exit] \n]
}

# Data arrival of each reported path, in ns
proc alcorn::paths::arrivals {text source} {
    set result {}
    set path {}
    set opened {}
    set required 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^@@path (\d+)$} $line -> next]} {
            if {$path ne {} && ![dict exists $result $path]} {
                alcorn::fail "$source:$opened: path $path has no arrival time"
            }
            set path $next
            set opened $number
            set required 0
            continue
        }
        if {[regexp {data required time} $line]} {
            set required 1
        }
        if {[regexp {data arrival time} $line]} {
            if {$path eq {}} {
                alcorn::fail "$source:$number: an arrival time outside a path"
            }
            # the slack summary repeats it negated, after the required time
            if {[dict exists $result $path]} continue
            if {$required} {
                alcorn::fail "$source:$number: path $path shows its arrival only in the slack summary"
            }
            if {![regexp {^\s*(\S+)\s+data arrival time\s*$} $line -> value]} {
                alcorn::fail "$source:$number: '[string trim $line]' holds no number"
            }
            if {![string is double -strict $value]} {
                alcorn::fail "$source:$number: '$value' is not a number"
            }
            dict set result $path $value
        } elseif {[regexp {^(Error|Warning)} $line]} {
            alcorn::fail "$source:$number: OpenSTA: $line"
        }
    }
    if {$path ne {} && ![dict exists $result $path]} {
        alcorn::fail "$source:$opened: path $path has no arrival time"
    }
    return $result
}

proc alcorn::paths::run {cellname corner library {blockname flops} {others {}}} {
    variable bound
    set library [file normalize $library]
    set ctx [alcorn::char::context $cellname $corner]
    set block [block $blockname $cellname]
    set dir [alcorn::path build verify $corner $cellname [folder $blockname]]
    file mkdir $dir

    # the flip-flop from LIBRARY, the other cells from OTHERS
    set libraries [list $library]
    set netlists [list [dict get $ctx netlist]]
    set kinds [lsort -unique [lmap {instance kind} [dict get $block instances] {expr {$kind eq $cellname ? [continue] : $kind}}]]
    if {[llength $kinds] > 0} {
        set others [file normalize $others]
        if {![file exists $others]} {
            alcorn::fail "$others: no library of [join $kinds { and }] at $corner"
        }
        if {$others ne $library} {
            set subset [file join $dir others.lib]
            alcorn::writefile $subset [subset [alcorn::readfile $others] $kinds $others]
            lappend libraries $subset
        }
        foreach kind $kinds {
            set netlist [alcorn::path build extract rc $kind.spice]
            if {![file exists $netlist]} {
                alcorn::fail "$netlist: no RC netlist; run bin/alcorn extract $kind first"
            }
            alcorn::check::passed $kind $netlist
            lappend netlists $netlist
        }
    }

    alcorn::writefile [file join $dir block.v] [verilog $block]
    alcorn::writefile [file join $dir block.spef] [spef $block]
    alcorn::writefile [file join $dir paths.tcl] [stascript $block $libraries block.spef]
    set log [file join $dir paths.log]
    if {[catch {exec sh -c "cd '$dir' && sta -no_splash -exit paths.tcl > paths.log 2>&1"} message]} {
        alcorn::fail "$log: OpenSTA failed: $message"
    }
    set model [arrivals [alcorn::readfile $log] $log]
    alcorn::writefile [file join $dir sdf.tcl] [sdfscript $libraries]
    set sdflog [file join $dir sdf.log]
    if {[catch {exec sh -c "cd '$dir' && sta -no_splash -exit sdf.tcl > sdf.log 2>&1"} message]} {
        alcorn::fail "$sdflog: OpenSTA failed: $message"
    }
    set text [alcorn::readfile $sdflog]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^(Error|Warning)} $line]} {
            alcorn::fail "$sdflog:$number: OpenSTA: $line"
        }
    }
    if {![regexp {data arrival time} $text]} {
        alcorn::fail "$sdflog: no path was timed with the SDF"
    }

    set stop [dict get $block stop]
    set half [alcorn::char::level $ctx in]
    set out [alcorn::char::level $ctx out]
    set control [list [alcorn::char::tran $ctx $stop]]
    set k 0
    foreach path [dict get $block plan] {
        lassign $path port edge count end endedge endcount
        lappend control "meas tran p$k trig v(n_$port) val=$half $edge=$count targ v(n_$end) val=$out $endedge=$endcount"
        incr k
    }
    lappend control {*}[alcorn::char::settle $stop]
    set deck [string map [list @CONTROL@ [join $control \n]] [spice $ctx $block $netlists]]
    set job [alcorn::char::batch [file join $dir ngspice] $deck]
    alcorn::jobs::run [list $job]
    set figures [alcorn::char::figures $job]

    set rows {}
    set failed 0
    set k 0
    foreach path [dict get $block plan] {
        if {![dict exists $model $k]} {
            alcorn::fail "$log: no arrival time for path $k"
        }
        set simulated [expr {1e9 * [alcorn::char::figure $figures p$k $job]}]
        set timed [dict get $model $k]
        set error [expr {($timed - $simulated) / $simulated}]
        set verdict [expr {abs($error) <= $bound ? "pass" : "FAIL"}]
        if {$verdict ne "pass"} {
            incr failed
        }
        lassign $path port edge count end endedge
        lappend rows [format "| %s %s to %s %s | %.4f | %.4f | %+.2f %% | %s |" $port $edge [string map {_ /} $end] $endedge $timed $simulated [expr {100 * $error}] $verdict]
        incr k
    }
    return [list $failed $rows $libraries]
}

proc alcorn::cmd::paths {cellname corner args} {
    set options [alcorn::options $args [list block gated library [alcorn::path build liberty sample sg13g2_alcorn_$corner.lib] \
        others [alcorn::path liberty sg13g2_alcorn_$corner.lib] report {}]]
    set blockname [dict get $options block]
    set block [alcorn::paths::block $blockname $cellname]
    set library [file normalize [dict get $options library]]
    set report [dict get $options report]
    if {![file exists $library]} {
        alcorn::fail "$library: no library to time"
    }
    lassign [alcorn::paths::run $cellname $corner $library $blockname [dict get $options others]] failed rows libraries
    if {$blockname eq "flops"} {
        set what "Three $cellname with star wires from one SPEF are timed by OpenSTA on [file tail $library]"
    } else {
        set what "A clock gate (sg13g2_lgcp_1) whose gated clock drives two $cellname and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on [join [lmap path $libraries {file tail $path}] { and }]"
        if {[llength $libraries] > 1} {
            append what " (the clock gate and the latch taken from [file tail [dict get $options others]] under a library name of their own)"
        }
    }
    set name [alcorn::paths::folder $blockname]
    set lines [list "# Timed paths at $corner" "" \
        "Written by '[join [concat bin/alcorn paths $cellname $corner $args]]'. $what and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none." "" \
        "| path | OpenSTA (ns) | ngspice (ns) | error | verdict |" "|---|---|---|---|---|" {*}$rows]
    alcorn::report [alcorn::path build verify $corner $cellname $name.md] $report "[join $lines \n]\n"
    if {$failed > 0} {
        alcorn::fail "$cellname $corner: $failed timed paths miss"
    }
}
