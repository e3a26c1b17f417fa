# The recorded decide job, built as the check builds it; the tests give a
# context with an empty netlist, the recording the real one
proc holdjob {dir {ctx {}}} {
    if {$ctx eq {}} {
        set ctx [alcorn::char::context sg13g2_dfrbp_1 slow_1p08V_125C]
    }
    set table [dict get [alcorn::constraint::tables [dict get $ctx cell]] hold_rise]
    return [alcorn::recheck::constraintjob $ctx $table {2.5074 2.5074} -0.3976 decide $dir]
}
