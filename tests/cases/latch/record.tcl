# Run from anywhere: tclsh tests/cases/latch/record.tcl
set cases [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname [file dirname $cases]]] tcl]
package require alcorn

# CONTEXT
# sg13g2_dlhq_1 at typ_1p50V_25C on the RC netlist beside this file, the
# fastest slews, 1 fF on Q.
set spice [alcorn::config spice]
set ctx [dict create cell [alcorn::cell::load sg13g2_dlhq_1] vdd 1.50 temp 25 section mos_tt \
    levels {in 0.5 out 0.5 low 0.2 high 0.8} netlist [file join $cases sg13g2_dlhq_1.spice] \
    options [dict get $spice options] maxstep [dict get $spice maxstep] \
    grids {delay {{0.0186} {0.001 0.3}}} fast 18.6e-12 dir $cases]
set alcorn::char::swing 0.6
set scratch [file join /tmp alcorn-record-[pid]]

# DATA TO OUTPUT
set dir [alcorn::char::batch [file join $scratch data] [alcorn::latch::deck $ctx data 18.6e-12 {1e-15 3e-13}]]
exec sh -c "cd '$dir' && ngspice -b deck.sp > out.txt 2>&1"
file mkdir [file join $cases data s0]
file copy -force [file join $dir out.txt] [file join $cases data s0 out.txt]

# CLEAR TO OUTPUT
# sg13g2_dllrq_1 closed with D high, its RESET_B falling
set saved $ctx
dict set ctx cell [alcorn::cell::load sg13g2_dllrq_1]
dict set ctx netlist [file join $cases sg13g2_dllrq_1.spice]
lassign [alcorn::latch::cleardeck $ctx {GATE_N 1 D 1} 18.6e-12 {1e-15 3e-13}] deck
set dir [alcorn::char::batch [file join $scratch clear] $deck]
exec sh -c "cd '$dir' && ngspice -b deck.sp > out.txt 2>&1"
file mkdir [file join $cases clear Q GATE_N1_D1 s0]
file copy -force [file join $dir out.txt] [file join $cases clear Q GATE_N1_D1 s0 out.txt]
set ctx $saved

# TRIALS
# The relaxed trial where the class has one, then a passing and a failing
# offset of each table, one block each, as the trial step reads them.
# The clock gate runs on its own netlist beside this file.
set plan [list sg13g2_dlhq_1 {setup_rise {0.637e-9 0.12e-9 0.04e-9} hold_rise {1.0e-9 0.0 -0.15e-9}} \
    sg13g2_lgcp_1 {setup_rise {0.637e-9 0.15e-9 0.03e-9} setup_fall {0.637e-9 0.1e-9 0.0}}]
foreach {cellname runs} $plan {
    dict set ctx cell [alcorn::cell::load $cellname]
    dict set ctx netlist [file join $cases $cellname.spice]
    set tables [alcorn::constraint::tables [dict get $ctx cell]]
    foreach {name offsets} $runs {
        set built [alcorn::constraint::deck $ctx [dict get $tables $name] 18.6e-12 18.6e-12]
        set dir [file join $scratch $cellname $name]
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
        set prefix [expr {$cellname eq "sg13g2_dlhq_1" ? "" : "$cellname-"}]
        alcorn::writefile [file join $cases $prefix$name.out] $text
    }
}
file delete -force $scratch
