source [file join [file dirname [info script]] helpers.tcl]

# RECORDED BLOCKS
# Each .out file is one ngspice run in pipe mode, stderr folded in. A block
# ends at its @@end@@ line, as the session reads it.
proc block {name number} {
    set channel [open [file join $::casedir outcome $name.out]]
    fconfigure $channel -translation lf
    set text [read $channel]
    close $channel
    set blocks {}
    set current {}
    foreach line [split $text \n] {
        append current $line \n
        if {$line eq "@@end@@"} {
            lappend blocks $current
            set current {}
        }
    }
    if {$number > [llength $blocks]} {
        error "$name.out has no block $number"
    }
    return [lindex $blocks $number-1]
}

proc recorded {name number {crossings delay}} {
    alcorn::outcome::parse [block $name $number] "$name.out block $number" $crossings
}

proc figures {name number {crossings delay}} {
    dict get [recorded $name $number $crossings] figures
}

# Figures of a made-up settled trial.
proc trial {figures} {
    dict merge {settled 1} $figures
}

set flipflop {vdd 1.2 expect 0 relaxed 100e-12}
set gate {vdd 1.2 expect 1 relaxed {delay 100e-12 width 200e-12}}

# PARSING RECORDED OUTPUT
test parse-pass {an inverter trial with a crossing} -body {
    recorded inverter 1
} -result {source {inverter.out block 1} figures {final 5.915771e-8 vmin 5.518969e-8 vmax 6.305134e-8 delay 2.477716e-11 settled 1.0} failed {}}

test parse-no-crossing {a settled trial without a crossing is a normal answer} -body {
    recorded inverter 2
} -result {source {inverter.out block 2} figures {final 1.2 vmin 1.2 vmax 1.2 settled 1.0} failed delay}

test parse-missing-flag {a block without the settle flag fails the job} -body {
    flowerror {recorded inverter 3}
} -result {inverter.out block 3 line 38: block ends without the settle flag (settled = 1)}

test parse-abort {timestep too small fails the job on its first line} -body {
    flowerror {recorded abort 1}
} -result {abort.out block 1 line 25: ngspice error: 'doAnalyses: TRAN:  Timestep too small; time = 2.00698e-10, timestep = 1.25e-24: trouble with node "out"'}

test parse-garbled {a garbled figure fails the job} -body {
    flowerror {recorded garbled 1}
} -result {garbled.out block 1 line 26: cannot read figure final: 'final               =  5.91577le-08'}

test parse-model-issue {the model issue warning is not an error} -body {
    list [string match {*Warning: Model issue*} [block pulse 1]] [dict get [recorded pulse 1] failed]
} -result {1 {}}

test parse-width-not-allowed {a failed width stops the job unless it is a crossing} -body {
    flowerror {recorded pulse 2}
} -result {pulse.out block 2 line 35: measure width failed: 'Error: measure  width  trig(TRIG) : out of interval'}

test parse-width-allowed {width and delay both fail on a runt} -body {
    recorded pulse 2 {delay width}
} -result {source {pulse.out block 2} figures {final 4.65601e-5 vmin 0.0 vmax 0.2454858 settled 1.0} failed {width delay}}

# PARSING EDGE CASES
test parse-echo {command echoes are never read} -body {
    alcorn::outcome::parse [join {
        {ngspice 7 -> echo Error @@end@@ simulation(s) aborted}
        {> echo final = garbage}
        {final = 1.2}
        {settled = 1}
        @@end@@
    } \n] echoes
} -result {source echoes figures {final 1.2 settled 1.0} failed {}}

test parse-other-measure {a failed measure other than delay fails the job} -body {
    flowerror {alcorn::outcome::parse [join {
        {final = 1.2}
        {Error: measure  vmax  from(FROM) : out of interval}
        { meas tran vmax max v(out) from=2n to=3n failed!}
        {settled = 1}
    } \n] deck.sp}
} -result {deck.sp line 2: measure vmax failed: 'Error: measure  vmax  from(FROM) : out of interval'}

test parse-aborted {a bare abort line fails the job} -body {
    flowerror {alcorn::outcome::parse "final = 1.2\ntran simulation(s) aborted\nsettled = 1\n" deck.sp}
} -result {deck.sp line 2: ngspice error: 'tran simulation(s) aborted'}

test parse-startup-error {an error in a warning line fails the job} -body {
    flowerror {alcorn::outcome::parse "Warning: error executing .spiceinit.\nfinal = 1.2\nsettled = 1\n" deck.sp}
} -result {deck.sp line 1: ngspice error: 'Warning: error executing .spiceinit.'}

test parse-garbled-pair {a garbled 'at=' value fails the job} -body {
    flowerror {alcorn::outcome::parse "vmin = 1e-3 at= 5.0x-10\nsettled = 1\n" deck.sp}
} -result {deck.sp line 1: cannot read figure vmin: 'vmin = 1e-3 at= 5.0x-10'}

test parse-empty-figure {a figure without a value fails the job} -body {
    flowerror {alcorn::outcome::parse "final =\nsettled = 1\n" deck.sp}
} -result {deck.sp line 1: cannot read figure final: 'final ='}

test parse-twice {a figure given twice fails the job} -body {
    flowerror {alcorn::outcome::parse "final = 1.2\nfinal = 0\nsettled = 1\n" deck.sp}
} -result {deck.sp line 2: figure final given twice: 'final = 0'}

test parse-flag-value {a settle flag other than 1 fails the job} -body {
    flowerror {alcorn::outcome::parse "final = 1.2\nsettled = 0\n" deck.sp}
} -result {deck.sp line 2: settle flag is not 1: 'settled = 0'}

test parse-after-end {text after the end line fails the job} -body {
    flowerror {alcorn::outcome::parse "settled = 1\n@@end@@\nfinal = 1.2\n" deck.sp}
} -result {deck.sp line 3: text after @@end@@: 'final = 1.2'}

test parse-empty {an empty block has no settle flag} -body {
    flowerror {alcorn::outcome::parse "" deck.sp}
} -result {deck.sp line 0: block ends without the settle flag (settled = 1)}

# JUDGING RECORDED TRIALS
test judge-recorded-pass {the inverter output falls within its relaxed delay} -body {
    alcorn::outcome::judge [figures inverter 1] flipflop {vdd 1.2 expect 0 relaxed 2.477716e-11}
} -result pass

test judge-recorded-fail {the inverter output never falls} -body {
    alcorn::outcome::judge [figures inverter 2] setup {vdd 1.2 expect 0 relaxed 2.477716e-11}
} -result fail

test judge-recorded-pulse {a full pulse against its own relaxed figures} -body {
    set pulse [figures pulse 1 {delay width}]
    alcorn::outcome::judge $pulse clockgate [dict create vdd 1.2 expect 1 relaxed $pulse]
} -result pass

test judge-recorded-runt {a runt where no pulse is expected} -body {
    alcorn::outcome::judge [figures pulse 2 {delay width}] clockgate {vdd 1.2 expect 0}
} -result fail

test judge-recorded-quiet {no pulse where none is expected} -body {
    alcorn::outcome::judge [figures pulse 3 {delay width}] clockgate {vdd 1.2 expect 0}
} -result pass

test judge-recorded-missing {a runt where a pulse is expected} -body {
    alcorn::outcome::judge [figures pulse 2 {delay width}] clockgate $gate
} -result fail

# FLIP-FLOP
test judge-flipflop-pushout {10 % pushout, just inside and just outside} -body {
    lmap delay {109.9e-12 110.1e-12} {
        alcorn::outcome::judge [trial [list final 0.0 delay $delay]] flipflop $flipflop
    }
} -result {pass fail}

test judge-flipflop-low-rail {end near the low rail, just inside and just outside} -body {
    lmap final {0.119 0.121} {
        alcorn::outcome::judge [trial [list final $final delay 100e-12]] flipflop $flipflop
    }
} -result {pass fail}

test judge-flipflop-high-rail {end near the high rail, just inside and just outside} -body {
    lmap final {1.081 1.079} {
        alcorn::outcome::judge [trial [list final $final delay 100e-12]] recovery {vdd 1.2 expect 1 relaxed 100e-12}
    }
} -result {pass fail}

test judge-flipflop-wrong-rail {a clean end at the other rail} -body {
    alcorn::outcome::judge [trial {final 1.2 delay 100e-12}] hold $flipflop
} -result fail

test judge-flipflop-no-crossing {no crossing fails the trial} -body {
    alcorn::outcome::judge [trial {final 0.0}] flipflop $flipflop
} -result fail

test judge-flipflop-no-final {a trial without its final level fails the job} -body {
    flowerror {alcorn::outcome::judge [trial {delay 100e-12}] flipflop [dict merge $flipflop {source e0_0}]}
} -result {e0_0: figure final is missing}

# REMOVAL
test judge-removal-pass {output held at the reset rail} -body {
    alcorn::outcome::judge [trial {final 0.0 vmin 0.0 vmax 0.119}] removal {vdd 1.2 rail 0}
} -result pass

test judge-removal-glitch {a glitch just past 10 %, at either extreme} -body {
    list \
        [alcorn::outcome::judge [trial {final 0.0 vmin 0.0 vmax 0.121}] removal {vdd 1.2 rail 0}] \
        [alcorn::outcome::judge [trial {final 1.2 vmin 1.081 vmax 1.2}] removal {vdd 1.2 rail 1}] \
        [alcorn::outcome::judge [trial {final 1.2 vmin 1.079 vmax 1.2}] removal {vdd 1.2 rail 1}]
} -result {fail pass fail}

test judge-removal-no-vmax {removal needs vmax} -body {
    flowerror {alcorn::outcome::judge [trial {final 0.0 vmin 0.0}] removal {vdd 1.2 rail 0}}
} -result {removal: figure vmax is missing}

# LATCH
test judge-latch-setup {the new value arrives, then the pushout limit} -body {
    set params {vdd 1.2 expect 1 relaxed 100e-12}
    list \
        [alcorn::outcome::judge [trial {final 1.2 delay 109.9e-12}] latch_setup $params] \
        [alcorn::outcome::judge [trial {final 1.2 delay 110.1e-12}] latch_setup $params] \
        [alcorn::outcome::judge [trial {final 1.2}] latch_setup $params]
} -result {pass fail fail}

test judge-latch-hold {stored value moves by less than 10 %} -body {
    lmap vmin {1.081 1.079} {
        alcorn::outcome::judge [trial [list final 1.2 vmin $vmin vmax 1.2]] latch_hold {vdd 1.2 rail 1}
    }
} -result {pass fail}

test judge-latch-hold-lost {stored value lost at the end} -body {
    alcorn::outcome::judge [trial {final 0.0 vmin 0.0 vmax 0.05}] latch_hold {vdd 1.2 rail 1}
} -result fail

# CLOCK GATE
test judge-gate-height {pulse height just inside and just outside 90 %} -body {
    lmap vmax {1.081 1.079} {
        alcorn::outcome::judge [trial [list final 0.0 vmax $vmax width 200e-12 delay 100e-12]] clockgate $gate
    }
} -result {pass fail}

test judge-gate-width {pulse width just inside and just outside 90 %} -body {
    lmap width {180.1e-12 179.9e-12} {
        alcorn::outcome::judge [trial [list final 0.0 vmax 1.2 width $width delay 100e-12]] clockgate $gate
    }
} -result {pass fail}

test judge-gate-pushout {pulse delay just inside and just outside 10 % pushout} -body {
    lmap delay {109.9e-12 110.1e-12} {
        alcorn::outcome::judge [trial [list final 0.0 vmax 1.2 width 200e-12 delay $delay]] clockgate $gate
    }
} -result {pass fail}

test judge-gate-runt {no pulse expected, runt just under and just over 10 %} -body {
    lmap vmax {0.119 0.121} {
        alcorn::outcome::judge [trial [list final 0.0 vmax $vmax]] clockgate {vdd 1.2 expect 0}
    }
} -result {pass fail}

test judge-gate-no-width {a pulse expected but no width crossing} -body {
    alcorn::outcome::judge [trial {final 0.0 vmax 1.2 delay 100e-12}] clockgate $gate
} -result fail

test judge-gate-no-vmax {clock gate needs vmax} -body {
    flowerror {alcorn::outcome::judge [trial {final 0.0}] clockgate {vdd 1.2 expect 0}}
} -result {clockgate: figure vmax is missing}

# CLOCK PULSE THROUGH AN OPEN GATE
set gated {vdd 1.2 relaxed 100e-12}
test judge-gated-height {GCLK's height just inside and just outside 90 %} -body {
    lmap vmax {1.081 1.079} {
        alcorn::outcome::judge [trial [list final 0.0 vmax $vmax delay 100e-12]] gated_pulse $gated
    }
} -result {pass fail}

test judge-gated-pushout {GCLK's delay just inside and just outside 10 % pushout} -body {
    lmap delay {109.9e-12 110.1e-12} {
        alcorn::outcome::judge [trial [list final 0.0 vmax 1.2 delay $delay]] gated_pulse $gated
    }
} -result {pass fail}

test judge-gated-back {GCLK that stays high, or gives no crossing, fails} -body {
    list [alcorn::outcome::judge [trial {final 1.2 vmax 1.2 delay 100e-12}] gated_pulse $gated] \
        [alcorn::outcome::judge [trial {final 0.119 vmax 1.2 delay 100e-12}] gated_pulse $gated] \
        [alcorn::outcome::judge [trial {final 0.0 vmax 1.2}] gated_pulse $gated]
} -result {fail pass fail}

test judge-gated-missing {a gated pulse needs vmax and the relaxed delay} -body {
    list [flowerror {alcorn::outcome::judge [trial {final 0.0 delay 100e-12}] gated_pulse $gated}] \
        [flowerror {alcorn::outcome::judge [trial {final 0.0 vmax 1.2 delay 100e-12}] gated_pulse {vdd 1.2}}]
} -result {{gated_pulse: figure vmax is missing} {gated_pulse: parameter relaxed is missing}}

# MID-RAIL END
test judge-mid-rail {an end between 10 % and 90 % fails every class} -body {
    list \
        [alcorn::outcome::judge [trial {final 0.6 vmin 0.0 vmax 0.1}] removal {vdd 1.2 rail 0}] \
        [alcorn::outcome::judge [trial {final 0.6 vmax 0.1}] clockgate {vdd 1.2 expect 0}]
} -result {fail fail}

# BAD INPUT TO JUDGE
test judge-no-flag {a trial without the settle flag fails the job} -body {
    flowerror {alcorn::outcome::judge {final 0.0 delay 1e-10} flipflop $flipflop}
} -result {flipflop: no settle flag, so the transient did not reach its stop time}

test judge-not-dict {figures that are not a dict} -body {
    flowerror {alcorn::outcome::judge {final 0.0 settled} flipflop $flipflop}
} -result {flipflop: figures are not a dict: 'final 0.0 settled'}

test judge-unknown-class {unknown class} -body {
    flowerror {alcorn::outcome::judge [trial {final 0.0}] flop $flipflop}
} -result {flop: unknown trial class 'flop'}

test judge-no-vdd {vdd missing} -body {
    flowerror {alcorn::outcome::judge [trial {final 0.0}] removal {rail 0}}
} -result {removal: parameter vdd is missing}

test judge-bad-expect {expect must be a logic level} -body {
    flowerror {alcorn::outcome::judge [trial {final 0.0 delay 1e-10}] flipflop {vdd 1.2 expect 0.5 relaxed 1e-10}}
} -result {flipflop: parameter expect must be 0 or 1, not '0.5'}

test judge-no-relaxed {the relaxed delay is needed even when the trial fails} -body {
    flowerror {alcorn::outcome::judge [trial {final 1.2}] flipflop {vdd 1.2 expect 0}}
} -result {flipflop: parameter relaxed is missing}

test judge-relaxed-garbled {a relaxed delay that is not a number} -body {
    flowerror {alcorn::outcome::judge [trial {final 0.0 delay 1e-10}] flipflop {vdd 1.2 expect 0 relaxed 1e-1x}}
} -result {flipflop: relaxed is not a number: '1e-1x'}

test judge-relaxed-width {clock gate needs the relaxed width} -body {
    list \
        [flowerror {alcorn::outcome::judge [trial {final 0.0 vmax 1.2 width 2e-10 delay 1e-10}] clockgate {vdd 1.2 expect 1 relaxed {delay 1e-10}}}] \
        [flowerror {alcorn::outcome::judge [trial {final 0.0 vmax 1.2 width 2e-10 delay 1e-10}] clockgate {vdd 1.2 expect 1 relaxed 1e-10}}]
} -result {{clockgate: relaxed figures lack width: 'delay 1e-10'} {clockgate: relaxed is a delay alone, the relaxed width is needed too}}

cleanupTests
