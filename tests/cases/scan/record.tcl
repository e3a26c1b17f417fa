# Run from anywhere: tclsh tests/cases/scan/record.tcl
set cases [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname [file dirname $cases]]] tcl]
package require alcorn

# CONTEXT
# sg13g2_sdfbbp_1 at typ_1p50V_25C on the RC netlist beside this file, the
# fastest slews, 1 fF on Q and Q_N.
set spice [alcorn::config spice]
set ctx [dict create cell [alcorn::cell::load sg13g2_sdfbbp_1] vdd 1.50 temp 25 section mos_tt \
    levels {in 0.5 out 0.5 low 0.2 high 0.8} netlist [file join $cases sg13g2_sdfbbp_1.spice] \
    options [dict get $spice options] maxstep [dict get $spice maxstep] \
    grids {delay {{0.0186} {0.001 0.3}}} fast 18.6e-12 dir $cases]
set alcorn::char::swing 0.6
set scratch [file join /tmp alcorn-record-[pid]]

# NON-SEQUENTIAL TRIALS
# SET_B released at the relaxed offset, 0.10 ns and 0.07 ns before
# RESET_B; then 0, 0.04 ns and 0.08 ns before it, judged on Q's rail.
set tables [alcorn::constraint::tables [dict get $ctx cell]]
set relaxed [alcorn::constraint::relaxed 18.6e-12 18.6e-12]
foreach {name offsets} [list non_seq_setup_rise [list $relaxed 0.10e-9 0.07e-9] non_seq_hold_rise {0.0 -0.04e-9 -0.08e-9}] {
    set built [alcorn::constraint::deck $ctx [dict get $tables $name] 18.6e-12 18.6e-12]
    set dir [file join $scratch $name]
    file mkdir $dir
    alcorn::writefile [file join $dir prep.sp] [dict get $built prep]
    alcorn::writefile [file join $dir deck.sp] [dict get $built deck]
    alcorn::session::spiceinit $dir
    exec sh -c "cd '$dir' && ngspice -b prep.sp > prep.txt 2>&1"
    set channel [alcorn::session::open [file join $dir deck.sp]]
    set text {}
    foreach offset $offsets {
        append text [alcorn::session::send $channel \
            [alcorn::constraint::commands [dict get $built window] $offset [dict get $ctx maxstep]] "$name $offset"]
        append text "@@end@@\n"
    }
    alcorn::session::close $channel
    alcorn::writefile [file join $cases $name.out] $text
}
file delete -force $scratch
