namespace eval alcorn::paths {
    variable bound 0.10       ;# allowed share between OpenSTA and ngspice
    variable inslew 0.05      ;# ns, at the input ports
}

# THE BLOCK
# Three sg13g2_dfrbp_1: ff1 launches Q to ff2 and Q_N to ff3. Every net is
# a star of wire resistors and capacitors written once, to SPEF for
# OpenSTA and to SPICE for ngspice.
proc alcorn::paths::nets {} {
    return {
        CLK  {driver {port CLK} loads {{ff1 CLK} {ff2 CLK} {ff3 CLK}} trunk 120 branch 180 mid 0.012 pin 0.004}
        RST  {driver {port RST} loads {{ff1 RESET_B} {ff2 RESET_B} {ff3 RESET_B}} trunk 150 branch 150 mid 0.010 pin 0.003}
        DIN  {driver {port DIN} loads {{ff1 D}} trunk 100 branch 100 mid 0.004 pin 0.002}
        q1   {driver {ff1 Q}    loads {{ff2 D}} trunk 250 branch 250 mid 0.020 pin 0.006}
        qn1  {driver {ff1 Q_N}  loads {{ff3 D}} trunk 300 branch 300 mid 0.030 pin 0.008}
        Q2   {driver {ff2 Q}    loads {{port Q2}} trunk 50 branch 50 mid 0.003 pin 0.002}
        Q3   {driver {ff3 Q}    loads {{port Q3}} trunk 50 branch 50 mid 0.003 pin 0.002}
    }
}

proc alcorn::paths::pinname {end {separator /}} {
    lassign $end owner pin
    return [expr {$owner eq "port" ? $pin : "$owner$separator$pin"}]
}

proc alcorn::paths::verilog {cellname} {
    set lines [list "module block (CLK, RST, DIN, Q2, Q3);" "  input CLK, RST, DIN;" "  output Q2, Q3;" \
        "  wire q1, qn1;" \
        "  $cellname ff1 (.CLK(CLK), .D(DIN), .RESET_B(RST), .Q(q1), .Q_N(qn1));" \
        "  $cellname ff2 (.CLK(CLK), .D(q1), .RESET_B(RST), .Q(Q2), .Q_N());" \
        "  $cellname ff3 (.CLK(CLK), .D(qn1), .RESET_B(RST), .Q(Q3), .Q_N());" \
        "endmodule"]
    return "[join $lines \n]\n"
}

# SPEF of the star nets, in ohm and pF
proc alcorn::paths::spef {} {
    set lines [list "*SPEF \"IEEE 1481-1998\"" "*DESIGN \"block\"" "*DATE \"\"" "*VENDOR \"\"" \
        "*PROGRAM \"bin/alcorn paths\"" "*VERSION \"1\"" "*DESIGN_FLOW \"\"" "*DIVIDER /" "*DELIMITER :" \
        "*BUS_DELIMITER \[ \]" "*T_UNIT 1 NS" "*C_UNIT 1 PF" "*R_UNIT 1 OHM" "*L_UNIT 1 HENRY" "" \
        "*PORTS" "CLK I" "RST I" "DIN I" "Q2 O" "Q3 O" ""]
    dict for {net wire} [nets] {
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

# SPICE of the same block on the extracted cells
proc alcorn::paths::spice {ctx events stop} {
    set cell [dict get $ctx cell]
    set ports [dict get $cell ports]
    set nodes {}
    set wires {}
    dict for {net wire} [nets] {
        dict with wire {}
        set hub w_${net}_1
        dict set nodes [pinname $driver _] n_[pinname $driver _]
        lappend wires "R${net}_0 n_[pinname $driver _] $hub $trunk" "C${net}_0 $hub 0 ${mid}p"
        set k 1
        foreach load $loads {
            dict set nodes [pinname $load _] n_[pinname $load _]
            lappend wires "R${net}_$k $hub n_[pinname $load _] $branch" "C${net}_$k n_[pinname $load _] 0 ${pin}p"
            incr k
        }
    }
    lappend wires "CQ2 n_Q2 0 5f" "CQ3 n_Q3 0 5f"
    set instances {}
    foreach ff {ff1 ff2 ff3} {
        set connections [lmap port $ports {
            if {$port in {VDD VSS}} {set port} elseif {[dict exists $nodes ${ff}_$port]} {dict get $nodes ${ff}_$port} else {string cat n_${ff}_$port}
        }]
        lappend instances "X$ff [join $connections] [dict get $cell name]"
    }
    set sources {}
    dict for {port edges} $events {
        lassign $edges start list
        lappend sources [alcorn::char::pwl $port n_$port $start $list [dict get $ctx vdd]]
    }
    set template [alcorn::readfile [alcorn::path decks cell.sp]]
    set text [string map [list \
        @TITLE@ "timed paths of three [dict get $cell name]" \
        @MODELS@ [alcorn::pdk libs.tech ngspice models cornerMOSlv.lib] @SECTION@ [dict get $ctx section] \
        @NETLIST@ [dict get $ctx netlist] @TEMP@ [dict get $ctx temp] @OPTIONS@ [dict get $ctx options] \
        @VDD@ [dict get $ctx vdd] @PARAMS@ {} \
        "X1 @PORTS@ @CELL@" [join $instances \n] \
        @SOURCES@ [join $sources \n] @LOADS@ [join $wires \n] @CONTROL@ @CONTROL@] $template]
    return $text
}

# PATHS
# Each path starts at a port edge and ends at a register's D pin; the
# ngspice figure is measured between the two 50 % crossings.
proc alcorn::paths::plan {} {
    # port, edge count, end pin, its edge, OpenSTA's path
    return {
        {CLK rise 1 ff2_D rise 1 {-through ff1/CLK -rise_to ff2/D}}
        {CLK rise 1 ff3_D fall 1 {-through ff1/CLK -fall_to ff3/D}}
        {CLK rise 2 ff2_D fall 1 {-through ff1/CLK -fall_to ff2/D}}
        {CLK rise 2 ff3_D rise 1 {-through ff1/CLK -rise_to ff3/D}}
        {RST fall 1 ff2_D fall 2 {-from RST -fall_to ff2/D}}
        {RST fall 1 ff3_D rise 2 {-from RST -rise_to ff3/D}}
    }
}

proc alcorn::paths::stascript {library spefpath} {
    variable inslew
    set lines [list "read_liberty $library" "read_verilog block.v" "link_design block" \
        "read_spef $spefpath" "create_clock -name clk -period 20 \[get_ports CLK\]" \
        "set_propagated_clock \[all_clocks\]" \
        "set_input_transition $inslew \[get_ports {CLK RST DIN}\]" \
        "set_input_delay 0 -clock clk \[get_ports {RST DIN}\]" \
        "set_load 0.005 \[get_ports {Q2 Q3}\]" \
        "set sta_preset_clear_arcs_enabled 1"]
    set k 0
    foreach path [plan] {
        lappend lines "puts \"@@path $k\"" "report_checks -path_delay max -unconstrained [lindex $path 6] -format full -digits 5"
        incr k
    }
    lappend lines "write_sdf -digits 5 block.sdf" exit
    return [join $lines \n]
}

# The SDF that OpenSTA wrote, read back on its own
proc alcorn::paths::sdfscript {library} {
    return [join [list "read_liberty $library" "read_verilog block.v" "link_design block" \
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

proc alcorn::paths::run {cellname corner library} {
    variable bound
    variable inslew
    set library [file normalize $library]
    set ctx [alcorn::char::context $cellname $corner]
    set dir [alcorn::path build verify $corner $cellname paths]
    file mkdir $dir
    alcorn::writefile [file join $dir block.v] [verilog $cellname]
    alcorn::writefile [file join $dir block.spef] [spef]
    alcorn::writefile [file join $dir paths.tcl] [stascript $library block.spef]
    set log [file join $dir paths.log]
    if {[catch {exec sh -c "cd '$dir' && sta -no_splash -exit paths.tcl > paths.log 2>&1"} message]} {
        alcorn::fail "$log: OpenSTA failed: $message"
    }
    set model [arrivals [alcorn::readfile $log] $log]
    alcorn::writefile [file join $dir sdf.tcl] [sdfscript $library]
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

    # ngspice: store 1, store 0, store 1, then clear
    set slew [expr {$inslew * 1e-9}]
    set events [dict create \
        CLK [list 0 [list [list 2e-9 rise $slew] [list 6e-9 fall $slew] [list 10e-9 rise $slew] [list 14e-9 fall $slew] [list 16e-9 rise $slew]]] \
        RST [list 0 [list [list 0.5e-9 rise $slew] [list 20e-9 fall $slew]]] \
        DIN [list 1 [list [list 7e-9 fall $slew] [list 15e-9 rise $slew]]]]
    set stop 24e-9
    set half [alcorn::char::level $ctx in]
    set out [alcorn::char::level $ctx out]
    set control [list [alcorn::char::tran $ctx $stop]]
    set k 0
    foreach path [plan] {
        lassign $path port edge count end endedge endcount
        lappend control "meas tran p$k trig v(n_$port) val=$half $edge=$count targ v(n_$end) val=$out $endedge=$endcount"
        incr k
    }
    lappend control {*}[alcorn::char::settle $stop]
    set deck [string map [list @CONTROL@ [join $control \n]] [spice $ctx $events $stop]]
    set job [alcorn::char::batch [file join $dir ngspice] $deck]
    alcorn::jobs::run [list $job]
    set figures [alcorn::char::figures $job]

    set rows {}
    set failed 0
    set k 0
    foreach path [plan] {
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
    return [list $failed $rows]
}

proc alcorn::cmd::paths {cellname corner args} {
    set options [alcorn::options $args [list library [alcorn::path build liberty sample sg13g2_alcorn_$corner.lib] report {}]]
    set library [file normalize [dict get $options library]]
    set report [dict get $options report]
    if {![file exists $library]} {
        alcorn::fail "$library: no library to time"
    }
    lassign [alcorn::paths::run $cellname $corner $library] failed rows
    set lines [list "# Timed paths at $corner" "" \
        "Written by 'bin/alcorn paths $cellname $corner'. Three $cellname with star wires from one SPEF are timed by OpenSTA on [file tail $library] and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none." "" \
        "| path | OpenSTA (ns) | ngspice (ns) | error | verdict |" "|---|---|---|---|---|" {*}$rows]
    alcorn::report [alcorn::path build verify $corner $cellname paths.md] $report "[join $lines \n]\n"
    if {$failed > 0} {
        alcorn::fail "$cellname $corner: $failed timed paths miss"
    }
}
