# A second simulation of the trial-window figure of bin/alcorn settle:
# a constraint boundary at slow_1p08V_m40C, clocked history, bisected to
# 0.25 ps on the constraint check's own deck (a transient from time zero
# with its own clock cycle, no saved state) with 2 ns and with 4 ns after
# the last trial ramp. Run by hand from the project's root, with the
# boundary that bin/alcorn settle found with 2 ns as MODEL:
#     tclsh tests/cases/window/second.tcl CELL TABLE PINSLEW CLOCKSLEW MODEL
# (slews and MODEL in ns). It prints both boundaries and their move; the
# cell notes quote them.
lappend auto_path [file join [pwd] tcl]
package require alcorn

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh tests/cases/window/second.tcl CELL TABLE PINSLEW CLOCKSLEW MODEL"
    exit 2
}
lassign $argv cellname name pinslew clockslew model
set corner slow_1p08V_m40C
set pair [list $pinslew $clockslew]
set ctx [alcorn::char::context $cellname $corner]
set tables [alcorn::constraint::tables [alcorn::cell::load $cellname]]
if {![dict exists $tables $name]} {
    puts stderr "$cellname has no table $name"
    exit 2
}
set table [dict get $tables $name]
set alcorn::recheck::tolerance 0.25e-12
set root [alcorn::path build window-second $corner $cellname $name [string map {. p} e${pinslew}_$clockslew]]
set dirs {}
foreach rest {2e-9 4e-9} {
    set alcorn::recheck::rest $rest
    lappend dirs [alcorn::recheck::constraintjob $ctx $table $pair $model bisect \
        [file join $root w[format %g [expr {$rest * 1e9}]]]]
}
alcorn::jobs::run $dirs 2
set boundaries {}
foreach dir $dirs rest {2 4} {
    set result [alcorn::readfile [file join $dir result.tcl]]
    if {![dict exists $result value] || ![string is double -strict [dict get $result value]]} {
        puts stderr "$dir: no boundary in '$result'"
        exit 1
    }
    lappend boundaries [dict get $result value]
    puts [format "window %s ns: boundary %.2f ps (%s)" $rest [expr {1e12 * [dict get $result value]}] $dir]
}
puts [format "move %+.2f ps" [expr {1e12 * ([lindex $boundaries 1] - [lindex $boundaries 0])}]]
