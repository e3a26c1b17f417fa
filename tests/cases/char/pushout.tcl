# Run from anywhere: tclsh tests/cases/char/pushout.tcl
# Writes pushout/setup_fall.txt, the clock-to-Q delay of the setup of D
# falling at slews of 0.25 ns and 0.25 ns over a sweep of the offset, on
# the RC netlist beside this script.
set cases [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname [file dirname $cases]]] tcl]
package require alcorn
source [file join $cases support.tcl]

set ctx [chartest::context $cases [file join $cases sg13g2_dfrbp_1.spice]]
set table [dict get [alcorn::constraint::tables [dict get $ctx cell]] setup_fall]

# one session over the sweep, from the saved preparing state
set scratch [file join /tmp alcorn-pushout-[pid]]
set base [file join $scratch setup_fall]
alcorn::jobs::run [list [alcorn::constraint::prepjob $ctx $table $base]] 1
set built [alcorn::constraint::deck $ctx $table 0.25e-9 0.25e-9]
alcorn::writefile [file join $scratch trial deck.sp] [dict get $built deck]
alcorn::writefile [file join $scratch trial prep.ic] [alcorn::constraint::saved $base]
alcorn::session::spiceinit [file join $scratch trial]
set settings [dict create window [dict get $built window] step [dict get $ctx maxstep] low -1e-9 high 2e-9]
set channel [alcorn::session::open [file join $scratch trial deck.sp]]
set offsets [concat [alcorn::constraint::relaxed 0.25e-9 0.25e-9] \
    [lmap ps [concat [lmap k [lrange [lsearch -all [lrepeat 101 x] x] 0 end] {expr {100 + $k}}] \
        [lmap k [lrange [lsearch -all [lrepeat 20 x] x] 0 end] {expr {210 + 10 * $k}}]] {expr {$ps * 1e-12}}]]
set lines [list "# setup_fall of sg13g2_dfrbp_1, typ_1p50V_25C, slews 0.25 ns and 0.25 ns, 1 fF;" \
    "# written by tests/cases/char/pushout.tcl. Offset (ps), final Q (V), CLK to Q (ps) or none." \
    "# The first line is the relaxed trial."]
foreach offset $offsets {
    set figures [alcorn::constraint::once $channel $settings $scratch $offset]
    set delay [expr {[dict exists $figures delay] ? [format %.3f [expr {[dict get $figures delay] * 1e12}]] : "none"}]
    lappend lines [format "%.1f %.4g %s" [expr {$offset * 1e12}] [dict get $figures final] $delay]
}
alcorn::session::close $channel
alcorn::writefile [file join $cases pushout setup_fall.txt] "[join $lines \n]\n"
file delete -force $scratch
