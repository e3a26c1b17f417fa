# Run from anywhere: taskset -c 6,7 tclsh tests/cases/verify/recheck/record.tcl
# Records the ngspice output of the check's decide job for the hold of D
# rising on sg13g2_dfrbp_1 at slow_1p08V_125C, slews 2.5074 ns and
# 2.5074 ns, at the library value -0.3976 ns. Needs build/extract/rc and
# build/corners.
set cases [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname $cases]]]] tcl]
package require alcorn
source [file join $cases hold.tcl]

set scratch [file join /tmp alcorn-recheck-record-[pid]]
set dir [holdjob $scratch]

# every block that the runner reads, in the order it sends them
rename alcorn::session::send alcorn::session::recorded
proc alcorn::session::send {channel commands args} {
    set text [alcorn::session::recorded $channel $commands {*}$args]
    lappend ::blocks $text
    return $text
}
set blocks {}
alcorn::cmd::trial $dir

file copy -force [file join $dir job.tcl] [file join $cases job.tcl]
set k 0
foreach text $blocks {
    alcorn::writefile [file join $cases trial$k.out] $text
    incr k
}
file delete -force $scratch
