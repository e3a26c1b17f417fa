source [file join [file dirname [info script]] helpers.tcl]
source [file join $casedir char support.tcl]
set globals [info globals]

set scratch [chartest::scratch histories]
set netlists [dict create \
    sg13g2_dfrbp_1 [file join $casedir char sg13g2_dfrbp_1.spice] \
    sg13g2_dfrbp_2 [file join $casedir rest sg13g2_dfrbp_2.spice] \
    sg13g2_sdfbbp_1 [file join $casedir scan sg13g2_sdfbbp_1.spice] \
    sg13g2_dlhq_1 [file join $casedir latch sg13g2_dlhq_1.spice] \
    sg13g2_dllrq_1 [file join $casedir latch sg13g2_dllrq_1.spice] \
    sg13g2_lgcp_1 [file join $casedir latch sg13g2_lgcp_1.spice]]

# A context of CELLNAME at typ_1p50V_25C on its netlist in tests/cases
proc restctx {cellname dir} {
    set ctx [chartest::context $dir [dict get $::netlists $cellname]]
    set cell [alcorn::cell::load $cellname]
    dict set ctx cell $cell
    dict for {name table} [alcorn::constraint::tables $cell] {
        dict set ctx grids $name {{0.0186} {0.0186}}
    }
    return $ctx
}

# STEPPING OUT
# A stand-in trial that passes from BOUNDARY on, counting its calls
proc boundary {at offset} {
    incr ::calls
    expr {$offset >= $at - 1e-18 ? "pass" : "fail"}
}

test stepout-1 {a rest boundary 0.2 ps above the clocked one costs one more trial and lands 0.5 ps above it} -body {
    set ::calls 0
    set result [alcorn::bisect::stepout [list boundary -400.0e-12] -400.2e-12 {passing high}]
    list [format %.1f [expr {1e12 * [dict get $result value]}]] [dict get $result trials] $::calls [dict get $result steps]
} -result {-399.7 2 2 1}

test stepout-2 {a rest boundary at or below the clocked one costs the one trial} -body {
    lmap at {-400.2e-12 -408.2e-12} {
        set ::calls 0
        set result [alcorn::bisect::stepout [list boundary $at] -400.2e-12 {passing high}]
        list [format %.1f [expr {1e12 * [dict get $result value]}]] [dict get $result trials] [dict get $result moved]
    }
} -result {{-400.2 1 0} {-400.2 1 0}}

test stepout-3 {a rest boundary 77.9 ps above steps out to 128 ps and bisects to 0.5 ps} -body {
    set ::calls 0
    set result [alcorn::bisect::stepout [list boundary -329.0e-12] -406.9e-12 {passing high}]
    set value [expr {1e12 * [dict get $result value]}]
    list [expr {$value >= -329.0 && $value <= -328.5}] [dict get $result steps] [dict get $result trials]
} -result {1 9 17}

test stepout-4 {the passing side low steps the other way} -body {
    set result [alcorn::bisect::stepout {apply {{offset} {expr {$offset <= 9.8e-12 ? "pass" : "fail"}}}} 10e-12 {passing low}]
    format %.1f [expr {1e12 * [dict get $result value]}]
} -result 9.5

test stepout-5 {a boundary past the last step fails after that many trials, and bad settings fail} -body {
    set ::calls 0
    list [flowerror {alcorn::bisect::stepout [list boundary 1e-9] 0.0 {passing high steps 3}}] $::calls \
        [flowerror {alcorn::bisect::stepout [list boundary 0] 0.0 {passing up}}] \
        [flowerror {alcorn::bisect::stepout [list boundary 0] 0.0 {passing high steps 0}}] \
        [flowerror {alcorn::bisect::stepout [list boundary 0] x {passing high}}] \
        [flowerror {alcorn::bisect::stepout {apply {{offset} {return maybe}}} 0.0 {passing high}}]
} -result {{stepping out: no trial passes within 2e-12 of 0 after 3 steps} 4 {stepping out: option passing must be high or low, not 'up'} {stepping out: steps must be a count of at least 1, not '0'} {stepping out: start is not a number: 'x'} {bisection: trial at offset 0.0 returned 'maybe', not pass or fail}}

# THE LARGER HISTORY
test histories-1 {an entry keeps both boundaries and takes the larger, in both orders} -body {
    lmap rest {-399.5e-12 -483.6e-12} {
        set searched [alcorn::constraint::searched {value -406.9e-12 trials 4} clocked]
        set result [alcorn::constraint::larger $searched rest [dict create value $rest trials 2]]
        list [format %.1f [expr {1e12 * [dict get $result value]}]] [format %.1f [expr {1e12 * [dict get $result clocked]}]] \
            [format %.1f [expr {1e12 * [dict get $result rest value]}]] [dict get $result first] [dict get $result order]
    }
} -result {{-399.5 -406.9 -399.5 clocked rest} {-406.9 -406.9 -483.6 clocked rest}}

# The asserted history is searched first for removal, and the clocked and
# rest ones step out from its boundary in turn, each from the largest so far.
test histories-2 {three histories: the largest of each order, the searched one kept apart} -body {
    lmap clocked {-250.5e-12 -241.0e-12 -239.0e-12} rest {-260.0e-12 -240.0e-12 -241.0e-12} {
        set result [alcorn::constraint::searched {value -241.5e-12 trials 9} asserted]
        set result [alcorn::constraint::larger $result clocked [dict create value [expr {max($clocked, -241.5e-12)}] trials 1]]
        set result [alcorn::constraint::larger $result rest [dict create value [expr {max($rest, [dict get $result value])}] trials 1]]
        list [format %.1f [expr {1e12 * [dict get $result value]}]] [format %.1f [expr {1e12 * [dict get $result searched]}]] \
            [dict exists $result clocked value] [dict get $result order]
    }
} -result {{-241.5 -241.5 1 {clocked rest}} {-240.0 -241.5 1 {clocked rest}} {-239.0 -241.5 1 {clocked rest}}}

test entry-clocked {the table takes the larger value, the predictions the searched one} -body {
    set dir [file join $scratch entry]
    alcorn::writefile [file join $dir result.tcl] [dict create value -3.995e-10 clocked -4.069e-10 rest {value -3.995e-10}]
    alcorn::writefile [file join $scratch old result.tcl] [dict create value -4.1e-10]
    alcorn::writefile [file join $scratch asserted result.tcl] [dict create value -2.39e-10 first asserted searched -2.395e-10 \
        clocked {value -2.39e-10} order clocked]
    list [alcorn::char::entry $dir] [alcorn::char::entry $dir clocked] [alcorn::char::entry [file join $scratch old] clocked] \
        [alcorn::char::entry $dir searched] [alcorn::char::entry [file join $scratch old] searched] \
        [alcorn::char::entry [file join $scratch asserted] searched]
} -result {-3.995e-10 -4.069e-10 -4.1e-10 -4.069e-10 -4.1e-10 -2.395e-10}

test entry-stepped {the clocked boundary of an entry that searched another history fails} -body {
    flowerror {alcorn::char::entry [file join $scratch asserted] clocked}
} -result "[file join $scratch asserted result.tcl]: the clocked history stepped out from the asserted one, so it has no boundary of its own"

# START LEVELS
test started-1 {outputs within 10 % of the rails of the stored value pass, just past it fail} -body {
    set start {Q 1 Q_N 0}
    list [flowerror {alcorn::constraint::started {start_Q 1.36 start_Q_N 0.14} $start 1.5 job}] \
        [flowerror {alcorn::constraint::started {start_q 1.349 start_q_n 0.0} $start 1.5 job}] \
        [flowerror {alcorn::constraint::started {start_Q 1.5 start_Q_N 0.151} $start 1.5 job}]
} -result {{no error} {job: Q starts at 1.349 V, not within 10 % of 1.5 V, so the rest start holds the other value} {job: Q_N starts at 0.151 V, not within 10 % of 0 V, so the rest start holds the other value}}

test started-2 {a missing start level fails} -body {
    flowerror {alcorn::constraint::started {start_Q 1.5} {Q 1 Q_N 0} 1.5 job}
} -result {job: no start level of Q_N}

test rails-1 {the outputs' rails at rest follow the stored value, GCLK the clock too} -body {
    set flop [alcorn::cell::load sg13g2_dfrbp_1]
    set gate [alcorn::cell::load sg13g2_lgcp_1]
    list [alcorn::cell::rails $flop 0 1] [alcorn::cell::rails $flop 1 0] \
        [alcorn::cell::rails $gate 1 1] [alcorn::cell::rails $gate 0 1] [alcorn::cell::rails $gate 1 0]
} -result {{Q 1 Q_N 0} {Q 0 Q_N 1} {GCLK 1} {GCLK 0} {GCLK 0}}

test rails-2 {an output whose function the rest state cannot give fails} -body {
    set cell [alcorn::cell::load sg13g2_dfrbp_1]
    dict set cell pins Q function {IQ&CLK}
    flowerror {alcorn::cell::rails $cell 0 1}
} -result {sg13g2_dfrbp_1: no rest level is known for Q}

# A stand-in session whose source of rest.sp prints TEXT
proc restload {text} {
    rename alcorn::session::send alcorn::session::realsend
    set ::loadtext $text
    proc alcorn::session::send {channel commands args} {return $::loadtext}
    try {
        return [flowerror {alcorn::constraint::historyrun stand-in {rest {start {Q 1}}} job rest}]
    } finally {
        rename alcorn::session::send {}
        rename alcorn::session::realsend alcorn::session::send
    }
}

test restrun-1 {a rest deck that does not load fails the job, a model issue does not} -body {
    list [restload "Circuit: * from rest\nWarning: Model issue on line 4\n"] \
        [restload "Circuit: * from rest\nError: unknown subckt: x1 sg13g2_nokit\n"]
} -result {{no error} {job: rest.sp did not load: 'Error: unknown subckt: x1 sg13g2_nokit'}}

# REST STATES
test reststate-1 {every piece of both nets of a closed loop is held, each at its level for the stored value} -body {
    set ctx [restctx sg13g2_dfrbp_1 [file join $scratch reststate]]
    list [alcorn::cell::reststate $ctx 0 1] [alcorn::cell::reststate $ctx 1 1]
} -result {{{.ic v(x1.a_1583_191.n0)=1.5} {.ic v(x1.a_1583_191.t0)=1.5} {.ic v(x1.a_1583_191.t1)=1.5} {.ic v(x1.a_1583_191.t2)=1.5} {.ic v(x1.a_1840_334.n0)=0} {.ic v(x1.a_1840_334.t0)=0} {.ic v(x1.a_1840_334.t1)=0} {.ic v(x1.a_1840_334.t2)=0}} {{.ic v(x1.a_298_337.n0)=0} {.ic v(x1.a_298_337.n1)=0} {.ic v(x1.a_298_337.t0)=0} {.ic v(x1.a_298_337.t1)=0} {.ic v(x1.a_298_337.t2)=0} {.ic v(x1.a_298_337.t3)=0} {.ic v(x1.a_324_432.n0)=1.5} {.ic v(x1.a_324_432.n1)=1.5} {.ic v(x1.a_324_432.n2)=1.5} {.ic v(x1.a_324_432.t0)=1.5} {.ic v(x1.a_324_432.t1)=1.5} {.ic v(x1.a_324_432.t2)=1.5} {.ic v(x1.a_324_432.t3)=1.5} {.ic v(x1.a_324_432.t4)=1.5}}}

test reststate-2 {a net the netlist lacks, a level the cell has no rest state for, and a garbled rest block fail} -body {
    set ctx [restctx sg13g2_dfrbp_1 [file join $scratch reststate]]
    set wrong $ctx
    dict set wrong cell rest {0 {stands x nets {a_9_9 1}}}
    set none $ctx
    dict set none cell rest {}
    set path [file join $scratch cells sg13g2_dlhq_1.tcl]
    alcorn::writefile $path "[alcorn::readfile [alcorn::path cells sg13g2_dlhq_1.tcl]]\nset rest {0 {stands x nets {a_626_193 2}}}\n"
    set saved $alcorn::root
    file link -symbolic [file join $scratch decks] [alcorn::path decks]
    set alcorn::root $scratch
    try {
        set garbled [flowerror {alcorn::cell::load sg13g2_dlhq_1}]
    } finally {
        set alcorn::root $saved
    }
    list [flowerror {alcorn::cell::reststate $wrong 0 1}] [flowerror {alcorn::cell::reststate $none 1 0}] $garbled
} -result [list "[file join $casedir char sg13g2_dfrbp_1.spice]: no node of the rest net a_9_9 of sg13g2_dfrbp_1" \
    {sg13g2_dfrbp_1: no rest state with CLK at 1} \
    "[file join $scratch cells sg13g2_dlhq_1.tcl]: rest net 'a_626_193 2' is not a net name and a level 0 or 1"]

# REST STARTS IN NGSPICE
# The outputs at the operating point of a rest deck, as {Q Q_N}
proc startlevels {deck dir} {
    file mkdir $dir
    alcorn::writefile [file join $dir deck.sp] $deck
    alcorn::session::spiceinit $dir
    set channel [alcorn::session::open [file join $dir deck.sp]]
    try {
        set text [alcorn::session::send $channel [list "tran 1e-12 5e-11" "meas tran q find v(Q) at=1e-12" \
            "meas tran qn find v(Q_N) at=1e-12" "echo settled = 1"]]
    } finally {
        alcorn::session::close $channel
    }
    set figures [dict get [alcorn::outcome::parse $text $dir] figures]
    list [format %.2f [dict get $figures q]] [format %.2f [dict get $figures qn]]
}

# With CLK high the stored value sits in the master, so the CLK-low
# pulse's rest start is chosen there, for either stored value.
test rest-clockhigh {a rest start of the CLK-low pulse of sg13g2_dfrbp_1 holds each stored value} -body {
    set ctx [restctx sg13g2_dfrbp_1 [file join $scratch high]]
    set built [alcorn::constraint::pulsedeck $ctx CLK low 18.6e-12 1e-9]
    set deck [dict get $built rest]
    set bare [join [lsearch -all -inline -not -glob [split $deck \n] {.ic *}] \n]
    lmap iq {0 1} {
        set lines [alcorn::cell::reststate $ctx 1 $iq]
        startlevels [string map [list "\nVCLK " "\n[join $lines \n]\nVCLK "] $bare] [file join $scratch high q$iq]
    }
} -result {{0.00 1.50} {1.50 0.00}}

test rest-other {a rest job held on the other stored value fails the job} -body {
    set ctx [restctx sg13g2_dfrbp_1 [file join $scratch other]]
    set table [dict get [alcorn::constraint::tables [dict get $ctx cell]] setup_rise]
    dict set ctx cell rest 0 nets {a_1583_191 0 a_1840_334 1}
    set dir [alcorn::recheck::constraintjob $ctx $table {0.0186 0.0186} 0.05 decide [file join $scratch other job] rest]
    alcorn::jobs::run [list $dir] 1
} -returnCodes error -match glob -result "*other/job: *alcorn trial: . offset 6.31e-10: Q starts at 1.5 V, not within 10 % of 0 V, so the rest start holds the other value*"

# Every rest table of the six cells: the check's relaxed trial passes and
# both trials far on the failing side fail, after a rest start that the
# job finds at the rails of its stored value
test rest-failing {per rest table a trial well on the failing side fails} -body {
    set dirs {}
    set names {}
    dict for {cellname netlist} $netlists {
        set ctx [restctx $cellname [file join $scratch failing $cellname]]
        set relaxed [expr {1e9 * [alcorn::constraint::relaxed 18.6e-12 18.6e-12]}]
        dict for {name table} [alcorn::constraint::tables [dict get $ctx cell]] {
            lappend dirs [alcorn::recheck::constraintjob $ctx $table {0.0186 0.0186} -$relaxed decide \
                [file join $scratch failing $cellname $name] rest]
            lappend names "$cellname $name"
        }
        dict for {name table} [alcorn::recheck::pulsetables $ctx] {
            foreach side [dict get $table sides] {
                lappend dirs [alcorn::recheck::pulsejob $ctx [dict get $table pin] [dict get $table level] $side 0.0186 0.006 decide \
                    [file join $scratch failing $cellname $name {*}[expr {$side eq {} ? {} : [alcorn::char::sidename $side]}]] rest]
                lappend names "$cellname $name [join $side]"
            }
        }
    }
    alcorn::jobs::run $dirs 2
    set wrong {}
    foreach dir $dirs name $names {
        set outcomes [dict get [alcorn::readfile [file join $dir result.tcl]] outcomes]
        if {$outcomes ne {fail fail}} {
            lappend wrong "$name: $outcomes"
        }
    }
    list [llength $dirs] $wrong
} -result {75 {}}

foreach name {restctx boundary startlevels restload} {
    rename $name {}
}
chartest::cleanup
apply {{keep} {
    foreach name [info globals] {
        if {$name ni $keep} {
            unset ::$name
        }
    }
}} $globals
cleanupTests
