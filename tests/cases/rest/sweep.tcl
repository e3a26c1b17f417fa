# Run from the project root after make extract: tclsh tests/cases/rest/sweep.tcl CORNER
# Builds the rest deck of every constraint and pulse-width table of the six
# cells at the fastest slews and reads where the outputs start, 1 ps into
# the transient, against the rails of the stored value.
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] tcl]
package require alcorn
set corner [lindex $argv 0]
set bad {}
set count 0
foreach cellname {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1} {
    set ctx [alcorn::char::context $cellname $corner]
    set fast [dict get $ctx fast]
    set decks {}
    dict for {name table} [alcorn::constraint::tables [dict get $ctx cell]] {
        set built [alcorn::constraint::deck $ctx $table $fast $fast]
        set off [alcorn::constraint::relaxed $fast $fast]
        lappend decks $name [dict get $built rest] [dict get $built start] [list $off [lindex [alcorn::constraint::timing [dict get $built window] $off] 0]]
    }
    foreach arc [alcorn::cell::arcs [dict get $ctx cell] min_pulse_width] {
        foreach level [dict get $arc levels] {
            foreach side [alcorn::constraint::pulsesides $ctx $arc] {
                set built [alcorn::constraint::pulsedeck $ctx [dict get $arc pin] $level $fast 1e-9 $side]
                lappend decks "[dict get $arc pin]_$level [join $side]" [dict get $built rest] [dict get $built start] {1e-9 {}}
            }
        }
    }
    foreach {name deck start times} $decks {
        lassign $times off tc
        incr count
        set dir [file join /tmp alcorn-reststart-[pid] $corner $cellname [string map {" " _} $name]]
        file mkdir $dir
        alcorn::writefile $dir/deck.sp $deck
        alcorn::session::spiceinit $dir
        set channel [alcorn::session::open $dir/deck.sp]
        set cmds [list "alterparam off=$off" {*}[expr {$tc ne {} ? [list "alterparam tc=$tc"] : {}}] reset "tran 1e-12 5e-11"]
        dict for {pin level} $start { lappend cmds "meas tran start_$pin find v($pin) at=1e-12" }
        lappend cmds "echo settled = 1"
        if {[catch {
            set text [alcorn::session::send $channel $cmds]
            set figures [dict get [alcorn::outcome::parse $text $dir] figures]
            alcorn::constraint::started $figures $start [dict get $ctx vdd] "$cellname $name"
        } message]} {
            lappend bad $message
        }
        alcorn::session::close $channel
    }
}
puts "$corner: $count rest starts, [llength $bad] wrong"
foreach message $bad {
    puts "  $message"
}
file delete -force [file join /tmp alcorn-reststart-[pid]]
