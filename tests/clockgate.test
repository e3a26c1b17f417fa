source [file join [file dirname [info script]] helpers.tcl]

set latchdir [file join $casedir latch]
set cell [alcorn::cell::load sg13g2_lgcp_1]
set ctx [dict create cell $cell vdd 1.50 fast 18.6e-12]
set tables [alcorn::constraint::tables $cell]

# DESCRIPTION AND TABLES
test cell-1 {a clock gate's inputs and its one delay deck, from CLK} -body {
    list [dict get $cell group] [alcorn::cell::inputs $cell] [alcorn::latch::kinds $cell]
} -result {clockgate {CLK GATE} {gate CLK}}

test tables-1 {GATE to CLK rising: a pulse after GATE rose in time or fell too late} -body {
    dict map {name table} $tables {
        list [dict get $table type] [dict get $table side] [dict get $table stored] [dict get $table expect] \
            [dict get $table rule] [dict get $table search]
    }
} -result {setup_rise {setup_rising before 0 1 clockgate bisection} setup_fall {setup_rising before 1 0 clockgate bisection} hold_rise {hold_rising after 0 0 clockgate bisection} hold_fall {hold_rising after 1 1 clockgate bisection}}

test tables-2 {only the tables that ask for a pulse have a relaxed trial} -body {
    dict map {name table} $tables {alcorn::constraint::relaxedkey $table 0.1 0.5}
} -result {setup_rise {clock 0.5} setup_fall {} hold_rise {} hold_fall {clock 0.5}}

test reference-1 {the reference of each class} -body {
    list [alcorn::constraint::referenced flipflop 0] [alcorn::constraint::referenced removal 1] \
        [alcorn::constraint::referenced latch_hold 1] [alcorn::constraint::referenced clockgate 1] \
        [alcorn::constraint::referenced clockgate 0] \
        [alcorn::constraint::reference flipflop {delay 1e-10 width 2e-10}] \
        [alcorn::constraint::reference clockgate {delay 1e-10 width 2e-10 final 0}]
} -result {1 0 0 1 0 1e-10 {delay 1e-10 width 2e-10}}

# WINDOW
# CLK rises at tc and falls 1 ns after its ramp: with ramps of 0.1 (GATE)
# and 0.2 ns (CLK) and GATE 0.4 ns early, tc = 0.3 + 0.45 = 0.75 ns, the
# fall ends at 0.75 + 0.1 + 1 + 0.2 = 2.05 ns, and the trial stops 2 ns
# after that, at 4.05 ns.
test window-1 {the trial runs past the falling clock} -body {
    set window {pinramp 0.1e-9 clockramp 0.2e-9 side before high 1e-9}
    lmap value [alcorn::constraint::timing $window 0.4e-9] {format %.4g $value}
} -result {7.5e-10 4.05e-09 5.5e-10}

test window-2 {the pulse's width is measured half to half} -body {
    set window {pinramp 0.1e-9 clockramp 0.2e-9 side before clock CLK output GCLK in 0.75 half 0.75 high 1e-9}
    lsearch -inline [alcorn::constraint::commands $window 0.4e-9 1e-11] {meas tran width*}
} -result {meas tran width trig v(GCLK) val=0.75 td=5.5e-10 rise=1 targ v(GCLK) val=0.75 td=5.5e-10 fall=1}

# TRIALS
# Recorded by latch/record.tcl at the fastest slews: setup_rise at the
# relaxed offset, 0.15 and 0.03 ns; setup_fall at 0.637, 0.1 and 0 ns.
proc trials {name} {
    set channel [open [file join $::latchdir sg13g2_lgcp_1-$name.out]]
    set text [read $channel]
    close $channel
    set result {}
    set block {}
    foreach line [split $text \n] {
        append block $line \n
        if {$line eq "@@end@@"} {
            lappend result [dict get [alcorn::outcome::parse $block $name.out {delay width}] figures]
            set block {}
        }
    }
    return $result
}

test trial-1 {GATE rising in time gives the full pulse, too late none} -body {
    lassign [trials setup_rise] relaxed near far
    set params [dict create vdd 1.5 expect 1 relaxed [alcorn::constraint::reference clockgate $relaxed]]
    list [dict map {name value} [dict get $params relaxed] {format %.3g $value}] \
        [lmap figures [list $relaxed $near $far] {alcorn::outcome::judge $figures clockgate $params}]
} -result {{delay 5.25e-11 width 1.02e-09} {pass pass fail}}

test trial-2 {GATE falling in time gives no pulse, too late a pulse} -body {
    lmap figures [trials setup_fall] {alcorn::outcome::judge $figures clockgate {vdd 1.5 expect 0}}
} -result {pass pass fail}

# POWER STATES
test quiet-1 {CLK moves nothing with the enable latched low, GATE nothing with CLK high} -body {
    list [alcorn::power::quiet $cell CLK] [alcorn::power::quiet $cell GATE]
} -result {{{GATE 0 IQ 0}} {{CLK 0 IQ 0} {CLK 1 IQ 0} {CLK 1 IQ 1}}}

test prepare-1 {a 1 latched by CLK rising, then GATE falls} -body {
    alcorn::power::prepare $ctx {CLK 1 GATE 0 IQ 1}
} -result {CLK {0 {{0.5e-9 rise 18.6e-12}}} GATE {1 {{1e-9 fall 18.6e-12}}}}

test prepare-2 {with CLK low the latch passes GATE, so IQ must equal it} -body {
    flowerror {alcorn::power::prepare $ctx {CLK 0 GATE 1 IQ 0}}
} -result {sg13g2_lgcp_1: state CLK0_GATE1_IQ0 cannot be held, as the latch passes GATE while CLK is low}

# LIBERTY
proc square {first} {
    list [list $first [expr {$first + 0.001}]] [list [expr {$first + 0.002}] [expr {$first + 0.003}]]
}

proc gateresults {} {
    set slews {0.0186 0.5}
    set grids [dict create delay [list $slews {0.001 0.3}] passive [list $slews]]
    set k 0
    foreach name {d_GCLK_rise d_GCLK_fall t_GCLK_rise t_GCLK_fall e_GCLK_rise e_GCLK_fall} {
        dict set gate $name [square [expr {0.6 + 0.01 * [incr k]}]]
    }
    foreach {name first} {setup_rise 0.11 setup_fall 0.12 hold_rise 0.21 hold_fall 0.22} {
        dict set grids $name [list $slews $slews]
        dict set constraint $name [square $first]
    }
    foreach pin {CLK GATE} {
        foreach state [alcorn::power::quiet $::cell $pin] {
            dict set passive $pin energy $state {rise {0.0301 0.031} fall {0.0302 0.031}}
        }
        dict set passive $pin capacitance {rise 0.003 fall 0.0031}
    }
    set leakage {}
    foreach state [dict get $::cell states] {
        lappend leakage $state 1000.0
    }
    dict create cell sg13g2_lgcp_1 corner typ_1p50V_25C vdd 1.50 temp 25 grids $grids sides {} \
        gate $gate constraint $constraint pulse {CLK_high {{0.0186 0.5} {0.151 0.152}} CLK_low {{0.0186 0.5} {0.161 0.162}}} \
        passive $passive leakage $leakage
}

set written [alcorn::liberty::cell [gateresults] [alcorn::liberty::scales [alcorn::corners::spec typ_1p50V_25C]]]

test liberty-1 {the integrated clock gate's statetable and internal pin} -body {
    list [regexp {clock_gating_integrated_cell : "latch_posedge";} $written] \
        [regexp {statetable \("CLK GATE", "int_GATE"\) \{\s*table : "L L : - : L, L H : - : H, H - : - : N";} $written] \
        [regexp {pin \(int_GATE\) \{\s*direction : internal;\s*internal_node : "int_GATE";} $written]
} -result {1 1 1}

test liberty-2 {the clock-gate pin attributes and GCLK's state function} -body {
    regexp -all -inline {clock_gate_\w+ : true;|state_function : "[^"]*";} $written
} -result {{clock_gate_clock_pin : true;} {clock_gate_enable_pin : true;} {state_function : "CLK & int_GATE";} {clock_gate_out_pin : true;}}

test liberty-3 {CLK to GCLK from the clock deck's tables, and its internal power} -body {
    set out [string range $written [string first "pin (GCLK)" $written] end]
    regexp {timing_type : (\w+);} $out -> type
    regexp {cell_rise \(\w+\) \{\s*values \("([0-9.]+)} $out -> delay
    regexp {related_pin : "(\w+)";\s*rise_power \(\w+\) \{\s*values \("([0-9.]+)} $out -> related energy
    list $type $delay $related $energy
} -result {combinational 0.61 CLK 0.65}

test liberty-4 {leakage conditions name GCLK only while CLK is high} -body {
    regexp -all -inline {when : "[^"]*";} [string range $written 0 [string first "pg_pin (VDD)" $written]]
} -result {{when : "!CLK&!GATE";} {when : "!CLK&GATE";} {when : "CLK&!GATE&!GCLK";} {when : "CLK&!GATE&GCLK";} {when : "CLK&GATE&!GCLK";} {when : "CLK&GATE&GCLK";}}

test liberty-5 {both CLK pulse widths on CLK} -body {
    set in [string range $written [string first "pin (CLK)" $written] [string first "pin (GATE)" $written]]
    regexp {timing_type : min_pulse_width;\s*rise_constraint \(\w+\) \{\s*values \("([0-9.]+)[^\}]*\}\s*fall_constraint \(\w+\) \{\s*values \("([0-9.]+)} $in -> high low
    list $high $low
} -result {0.151 0.161}

# CLK PULSES
# The high pulse runs with GATE high from the start after a CLK cycle of
# 1 ns to 3 ns; before the low pulse CLK falls at 1 ns and rises at 3 ns
# with GATE latched low, and GATE rises at 3.5 ns.
test pulse-1 {the high CLK pulse keeps GATE high and is judged as a gated pulse, the low one lets GATE in} -body {
    set pulsectx [dict create cell $cell vdd 1.50 fast 18.6e-12 levels {in 0.5 out 0.5 low 0.2 high 0.8} \
        netlist {} options {} maxstep 1e-11 section mos_tt temp 25 grids {delay {{0.0186} {0.001}}}]
    lmap level {high low} {
        set deck [alcorn::constraint::pulsedeck $pulsectx CLK $level 18.6e-12 2e-9]
        list [dict get $deck rule] [lsearch -all -inline -glob [split [dict get $deck prep] \n] {V* PWL*}] \
            [llength [lsearch -all -inline -glob [dict get $deck measures] {meas tran delay *}]]
    }
} -result {{gated_pulse {{VCLK CLK 0 PWL(0 0.0 1e-09 0.0 1.031e-09 1.5 3e-09 1.5 3.031e-09 0.0)} {VGATE GATE 0 PWL(0 1.5)}} 1} {flipflop {{VCLK CLK 0 PWL(0 1.5 1e-09 1.5 1.031e-09 0.0 3e-09 0.0 3.031e-09 1.5)} {VGATE GATE 0 PWL(0 0.0 3.5e-09 0.0 3.531e-09 1.5)}} 1}}

test pulse-2 {the check's decks do the same in both histories} -body {
    set pulsectx [dict create cell $cell vdd 1.50 fast 18.6e-12 levels {in 0.5 out 0.5 low 0.2 high 0.8} \
        netlist {} options {} maxstep 1e-11 section mos_tt temp 25 grids {delay {{0.0186} {0.001}}}]
    lmap level {high low} {
        lmap history {clocked rest} {
            set built [alcorn::recheck::pulsedeck $pulsectx CLK $level 18.6e-12 1e-10 2e-9 {} $history]
            list [dict get $built rule] [llength [lsearch -all -inline -glob [dict get $built commands] {meas tran delay *CLK*rise=1*}]] \
                [dict get $built start]
        }
    }
} -result {{{gated_pulse 1 {}} {gated_pulse 1 {GCLK 0}}} {{flipflop 1 {}} {flipflop 1 {GCLK 0}}}}

foreach name {trials square gateresults} {
    rename $name {}
}
unset -nocomplain latchdir cell ctx tables written
cleanupTests
