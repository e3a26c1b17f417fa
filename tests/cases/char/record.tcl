# Run from anywhere: tclsh tests/cases/char/record.tcl
set cases [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname [file dirname $cases]]] tcl]
package require alcorn

# CONTEXT
# One slew and the two ends of the kit's load index, on the RC netlist
# that the recorded constraint results in recorded/ were run on.
set spice [alcorn::config spice]
set ctx [dict create cell [alcorn::cell::load sg13g2_dfrbp_1] vdd 1.50 temp 25 section mos_tt \
    levels {in 0.5 out 0.5 low 0.2 high 0.8} netlist [file join $cases sg13g2_dfrbp_1.spice] \
    options [dict get $spice options] maxstep [dict get $spice maxstep] \
    grids {delay {{0.0186} {0.001 0.3}}} fast 18.6e-12 dir $cases]
set alcorn::char::swing 0.6

# CLOCK TO OUTPUT
# each output in a run of its own, the other open
file delete -force [file join $cases clock]
foreach output {Q Q_N} {
    set scratch [file join /tmp alcorn-record-[pid] $output]
    lassign [alcorn::char::clockdeck $ctx 18.6e-12 {1e-15 3e-13} $output] deck
    alcorn::char::batch $scratch $deck
    exec sh -c "cd '$scratch' && timeout 300 ngspice -b deck.sp > out.txt 2>&1"
    file mkdir [file join $cases clock $output s0]
    file copy -force [file join $scratch out.txt] [file join $cases clock $output s0 out.txt]
}
file delete -force [file join /tmp alcorn-record-[pid]]

# CLEAR TO OUTPUT
# one side state, each output in a run of its own
file delete -force [file join $cases clear]
foreach output {Q Q_N} {
    set scratch [file join /tmp alcorn-record-[pid] $output]
    lassign [alcorn::char::cleardeck $ctx {CLK 0 D 0} 18.6e-12 {1e-15 3e-13} $output] deck
    alcorn::char::batch $scratch $deck
    exec sh -c "cd '$scratch' && timeout 300 ngspice -b deck.sp > out.txt 2>&1"
    file mkdir [file join $cases clear $output CLK0_D0 s0]
    file copy -force [file join $scratch out.txt] [file join $cases clear $output CLK0_D0 s0 out.txt]
}
file delete -force [file join /tmp alcorn-record-[pid]]
