namespace eval alcorn::char {
    variable settle 5e-9     ;# s, time for an output to come to rest after an edge
    variable quiet 5e-9      ;# s, from the end of the last preparing ramp to a measured edge
    variable prep 0.1e-9     ;# s, reset release at the start of every deck
    variable swing 0.6       ;# share of a ramp between the slew thresholds
    variable bendpoints 7    ;# points per axis of a constraint table before refinement
}

# CONTEXT
proc alcorn::char::context {cellname corner {refined all}} {
    variable bendpoints
    set cell [alcorn::cell::load $cellname]
    set spec [alcorn::corners::spec $corner]
    set spice [alcorn::config spice]
    set netlist [alcorn::path build extract rc $cellname.spice]
    if {![file exists $netlist]} {
        alcorn::fail "$netlist: no RC netlist; run bin/alcorn extract $cellname first"
    }

    alcorn::check::passed $cellname $netlist
    set delay [alcorn::char::template $spec TIMING_DELAY_7x7ds1]
    set names [dict keys [alcorn::constraint::tables $cell]]
    set grids [alcorn::char::grids $cellname $corner $delay $refined [dict get $cell like] $names]
    # Pulse widths bend at small slews as the constraints do: on the kit's
    # four slews the independent check missed by 8.5 to 12 ps between them.
    set slews [lindex [dict get $delay indices] 0]
    dict set grids pulse [pulseslews $cellname $corner [bend [lindex $slews 0] [lindex $slews end] $bendpoints] \
        [expr {$refined eq "all" || "pulse" in $refined}]]
    dict set grids passive [list [passiveindex $spec]]
    # a view or preset table without kept vectors takes those of its family
    dict for {name table} [alcorn::constraint::tables $cell] {
        if {![dict exists $grids $name]} {
            dict set grids $name [dict get $grids [dict get $table family]]
        }
    }
    set levels [alcorn::char::thresholds $spec]
    variable swing [expr {[dict get $levels high] - [dict get $levels low]}]
    return [dict create levels $levels cell $cell corner $corner spec $spec \
        vdd [dict get $spec vdd] temp [dict get $spec temp] section [dict get $spec section] \
        netlist $netlist options [dict get $spice options] maxstep [dict get $spice maxstep] \
        grids $grids fast [expr {[lindex [dict get $delay indices] 0 0] * 1e-9}] \
        dir [alcorn::path build char $corner $cellname]]
}

# Thresholds as shares of VDD, from the kit header of the corner. One
# level serves rise and fall, and the ramps assume a derate of 1.
proc alcorn::char::thresholds {spec} {
    set source [dict get $spec source]
    foreach {key first second} {
        in input_threshold_pct_rise input_threshold_pct_fall
        out output_threshold_pct_rise output_threshold_pct_fall
        low slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        high slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    } {
        if {[dict get $spec $first] != [dict get $spec $second]} {
            alcorn::fail "[alcorn::char::where $source $second]: $first and $second differ"
        }
        dict set levels $key [expr {[dict get $spec $first] / 100.0}]
    }
    if {[dict get $spec slew_derate_from_library] != 1} {
        alcorn::fail "[alcorn::char::where $source slew_derate_from_library]: slew_derate_from_library [dict get $spec slew_derate_from_library] is not supported"
    }
    return $levels
}

# FILE:LINE of a header attribute, for error messages
proc alcorn::char::where {path attribute} {
    if {[catch {alcorn::libhdr::read $path} header] || ![dict exists $header lines $attribute]} {
        return $path
    }
    return "$path:[dict get $header lines $attribute]"
}

# The slews of the kit's one-dimensional power template, which the
# passive energy tables keep: energy moves smoothly with slew, so they
# need no refined vector.
proc alcorn::char::passiveindex {spec} {
    dict for {name template} [dict get $spec templates] {
        if {[dict get $template type] eq "power_lut_template" && [dict get $template variables] eq "input_transition_time"} {
            return [lindex [dict get $template indices] 0]
        }
    }
    alcorn::fail "[dict get $spec source]: no power template over input_transition_time alone"
}

proc alcorn::char::template {spec name} {
    if {![dict exists $spec templates $name]} {
        alcorn::fail "corner [dict get $spec name]: the kit header has no template $name"
    }
    return [dict get $spec templates $name]
}

# Index vectors per table. Delay and slew take the kit's vectors, or the
# ones config/grids.tcl keeps for the cell's process family. Each
# constraint table has its own pair per corner, kept under CELL/CORNER;
# a table takes the pair of the nearest kept corner that keeps it, of the
# cell or of the cell its description names as like (the cell's own on
# the same corner), or else points spaced by the bend. REFINED names the
# tables whose kept vectors are used (or is all); NAMES are the cell's own
# tables that a kept corner may hold besides the six of a flip-flop.
proc alcorn::char::grids {cellname corner delay {refined all} {like {}} {names {}}} {
    variable bendpoints
    set kept [alcorn::config grids]
    set slews [lindex [dict get $delay indices] 0]
    set result [dict create delay [lrange [dict get $delay indices] 0 1]]
    set start [bend [lindex $slews 0] [lindex $slews end] $bendpoints]
    set constraints {setup_rise setup_fall hold_rise hold_fall recovery_rise removal_rise}
    foreach table $constraints {
        dict set result $table [list $start $start]
    }
    # the farthest kept corner first, so each table ends with the nearest
    # corner that keeps it
    set keys {}
    foreach source [concat $like $cellname] {
        lappend keys $source {delay}
    }
    foreach key [lreverse [ranked [concat $cellname $like] $corner $kept]] {
        lappend keys $key [lsort -unique [concat $constraints $names]]
    }
    foreach {key tables} $keys {
        if {![dict exists $kept $key]} continue
        dict for {table pair} [dict get $kept $key] {
            if {$table in {run pulse}} continue
            if {$table ni $tables} {
                alcorn::fail "config/grids.tcl: $key holds an unknown table '$table'"
            }
            if {[llength $pair] != 2} {
                alcorn::fail "config/grids.tcl: $key $table needs two index vectors"
            }
            if {$refined eq "all" || $table in $refined} {
                dict set result $table $pair
            }
        }
    }
    return $result
}

# The pulse-width slews of a cell: those kept for the corner of the same
# process and supply nearest in temperature, or else START. The vectors
# of another process or supply bend elsewhere, so they are never taken.
proc alcorn::char::pulseslews {cellname corner start {refined 1}} {
    lassign [alcorn::corners::parse $corner] process vdd temp
    set kept [alcorn::config grids]
    set best {}
    foreach key [dict keys $kept $cellname/*] {
        if {![dict exists $kept $key pulse]} continue
        lassign [alcorn::corners::parse [lindex [split $key /] 1]] otherprocess othervdd othertemp
        if {$otherprocess ne $process || $othervdd != $vdd} continue
        set distance [expr {abs($othertemp - $temp)}]
        if {$best eq {} || $distance < [lindex $best 0]} {
            set best [list $distance $key]
        }
    }
    if {$best eq {} || !$refined} {
        return [list $start]
    }
    set key [lindex $best 1]
    set vectors [dict get $kept $key pulse]
    if {[llength $vectors] != 1} {
        alcorn::fail "config/grids.tcl: $key pulse needs one slew vector, not [llength $vectors]"
    }
    set slews [lindex $vectors 0]
    if {[llength $slews] < 2 || [lindex $slews 0] != [lindex $start 0] || [lindex $slews end] != [lindex $start end]} {
        alcorn::fail "config/grids.tcl: $key pulse '[join $slews]' must run from [lindex $start 0] to [lindex $start end] ns"
    }
    foreach first [lrange $slews 0 end-1] second [lrange $slews 1 end] {
        if {![string is double -strict $first] || ![string is double -strict $second] || $second <= $first} {
            alcorn::fail "config/grids.tcl: $key pulse '[join $slews]' is not an increasing list of slews"
        }
    }
    return [list $slews]
}

# The kept CELL/CORNER key nearest to CORNER: the same process first,
# then the nearest temperature, then the nearest supply, then by name
proc alcorn::char::nearest {cellname corner kept} {
    return [lindex [ranked $cellname $corner $kept] 0]
}

# Every kept CELL/CORNER key of the cells named, the nearest first; on
# one corner the cell named first comes first
proc alcorn::char::ranked {cellnames corner kept} {
    lassign [alcorn::corners::parse $corner] process vdd temp
    set ranked {}
    set preference 0
    foreach cellname $cellnames {
        foreach key [dict keys $kept $cellname/*] {
            lassign [alcorn::corners::parse [lindex [split $key /] 1]] otherprocess othervdd othertemp
            lappend ranked [list [expr {$otherprocess ne $process}] [expr {abs($othertemp - $temp)}] \
                [expr {abs($othervdd - $vdd)}] $key $preference]
        }
        incr preference
    }
    # lsort is stable, so the last sort decides first
    set ranked [lsort -index 3 $ranked]
    set ranked [lsort -integer -index 4 $ranked]
    set ranked [lsort -real -index 2 $ranked]
    set ranked [lsort -real -index 1 $ranked]
    set ranked [lsort -integer -index 0 $ranked]
    return [lmap entry $ranked {lindex $entry 3}]
}

# COUNT points from FIRST to LAST spaced as the square of a uniform step,
# so they crowd where constraint tables bend, at small slews
proc alcorn::char::bend {first last count} {
    if {![string is integer -strict $count] || $count < 2} {
        alcorn::fail "bend: a vector needs at least two points, not '$count'"
    }
    if {![string is double -strict $first] || ![string is double -strict $last] || $first >= $last} {
        alcorn::fail "bend: '$first' to '$last' is not an increasing range"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set share [expr {double($k) / ($count - 1)}]
        lappend result [format %.4g [expr {$first + ($last - $first) * $share * $share}]]
    }
    lset result 0 $first
    lset result end $last
    return $result
}

# WAVEFORMS
# Two sets of index vectors are the same when their numbers are
proc alcorn::char::samegrid {first second} {
    set canonical {apply {{grid} {lmap index $grid {lmap value $index {format %.6g $value}}}}}
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {[{*}$canonical $a] ne [{*}$canonical $b]} {
            return 0
        }
    }
    return 1
}

proc alcorn::char::ramp {slew} {
    variable swing
    return [expr {$slew / $swing}]
}

# The earliest start of a measured edge after EDGES {begin dir slew}:
# the end of the last of their ramps and the quiet time. A flip-flop
# still carries a preparing edge 0.8 ns after it at 1.08 V and 125 C.
proc alcorn::char::rested {edges} {
    variable quiet
    set end 0.0
    foreach edge $edges {
        lassign $edge begin dir slew
        set end [expr {max($end, $begin + [ramp $slew])}]
    }
    return [expr {double([format %.6g [expr {$end + $quiet}]])}]
}

# Threshold voltages of a context: in, out, low and high
proc alcorn::char::level {ctx name} {
    return [format %.6g [expr {[dict get $ctx levels $name] * [dict get $ctx vdd]}]]
}

# A PWL source from its start level and edges {start dir slew}; a start
# may be an expression in the parameter off, kept in braces for alterparam.
proc alcorn::char::pwl {name node start edges vdd} {
    set level [expr {$start ? $vdd : 0.0}]
    set points [list 0 $level]
    foreach edge $edges {
        lassign $edge begin dir slew
        set next [expr {$dir eq "rise" ? $vdd : 0.0}]
        set length [format %.6g [ramp $slew]]
        if {[string is double -strict $begin]} {
            lappend points [format %.6g $begin] $level [format %.6g [expr {$begin + $length}]] $next
        } else {
            lappend points "{$begin}" $level "{$begin+$length}" $next
        }
        set level $next
    }
    return "V$name $node 0 PWL([join $points])"
}

# DECKS
proc alcorn::char::deck {ctx title sources loads control {params {}}} {
    set cell [dict get $ctx cell]
    lappend sources {*}[heldsources $ctx $sources]
    set template [alcorn::readfile [alcorn::path decks cell.sp]]
    set fields [list \
        @TITLE@ $title \
        @MODELS@ [alcorn::pdk libs.tech ngspice models cornerMOSlv.lib] \
        @SECTION@ [dict get $ctx section] \
        @NETLIST@ [dict get $ctx netlist] \
        @TEMP@ [dict get $ctx temp] \
        @OPTIONS@ [dict get $ctx options] \
        @VDD@ [dict get $ctx vdd] \
        @PARAMS@ $params \
        @PORTS@ [dict get $cell ports] \
        @CELL@ [dict get $cell name] \
        @SOURCES@ [join $sources \n] \
        @LOADS@ [join $loads \n] \
        @CONTROL@ [join $control \n]]
    return [string map $fields $template]
}

# Sources of the held pins that SOURCES do not drive
proc alcorn::char::heldsources {ctx sources} {
    set driven {}
    foreach line $sources {
        if {[regexp {^V\S+\s+(\S+)} $line -> node]} {
            lappend driven $node
        }
    }
    set result {}
    dict for {pin level} [dict get $ctx cell held] {
        if {$pin ni $driven} {
            lappend result [format "V%s %s 0 %s" $pin $pin [expr {$level ? [dict get $ctx vdd] : 0}]]
        }
    }
    return $result
}

# Capacitors on PINS, every output when none is named
proc alcorn::char::loads {ctx value {pins {}}} {
    if {$pins eq {}} {
        set pins [dict get $ctx cell outputs]
    }
    return [lmap pin $pins {format "C%s %s 0 %g" $pin $pin $value}]
}

# The settle flag: echoed only when the last transient reached its stop
proc alcorn::char::settle {stop} {
    set stop [format %.6g $stop]    ;# as the tran line rounds it
    return [list "let tlast = time\[length(time)-1\]" \
        [format "if tlast ge %.10g" [expr {$stop * (1 - 1e-6)}]] "echo settled = 1" "end"]
}

proc alcorn::char::tran {ctx stop} {
    return [format "tran 1e-12 %.6g 0 %g" $stop [dict get $ctx maxstep]]
}

# A job folder with its deck, .spiceinit and run.sh
# A finished folder whose deck or settings differ from the new ones is
# run again, so a resumed build never mixes old and new decks.
proc alcorn::char::job {dir deck run {extra {}}} {
    file mkdir $dir
    set same [file exists [file join $dir deck.sp]]
    if {$same} {
        set same [expr {[alcorn::readfile [file join $dir deck.sp]] eq $deck}]
    }
    dict for {name text} $extra {
        if {$same && [file exists [file join $dir $name]]} {
            set same [expr {[alcorn::readfile [file join $dir $name]] eq $text}]
        } else {
            set same 0
        }
    }
    if {!$same} {
        file delete -force [file join $dir done]
    }
    alcorn::writefile [file join $dir deck.sp] $deck
    alcorn::session::spiceinit $dir
    dict for {name text} $extra {
        alcorn::writefile [file join $dir $name] $text
    }
    # CPU seconds of the job go to cpu.txt, for the build's budget
    alcorn::writefile [file join $dir run.sh] "/usr/bin/time -f '%U %S' -o cpu.txt $run && touch done\n"
    return $dir
}

proc alcorn::char::batch {dir deck} {
    return [job $dir $deck "sh -c 'ngspice -b deck.sp > out.txt 2>&1'"]
}

# CPU minutes of the finished jobs below a folder, by the first level of
# folders under it
proc alcorn::char::cpu {dir} {
    set result {}
    foreach path [exec find $dir -name cpu.txt] {
        set part [lindex [file split [string range $path [string length $dir]+1 end]] 0]
        # a job that failed is counted too, below the exit line of time; a
        # job stopped before time wrote anything is run again and counted then
        set text [string trim [alcorn::readfile $path]]
        if {$text eq {} && ![file exists [file join [file dirname $path] done]]} continue
        set lines [split $text \n]
        if {[llength $lines] == 2 && [regexp {^Command exited with non-zero status \d+$} [lindex $lines 0]]} {
            set lines [lrange $lines 1 end]
        }
        lassign [expr {[llength $lines] == 1 ? [split [lindex $lines 0]] : {}}] user system
        if {![string is double -strict $user] || ![string is double -strict $system]} {
            alcorn::fail "$path: no CPU seconds"
        }
        if {![dict exists $result $part]} {
            dict set result $part 0.0
        }
        dict set result $part [expr {[dict get $result $part] + ($user + $system) / 60.0}]
    }
    return $result
}

proc alcorn::char::figures {dir} {
    set path [file join $dir out.txt]
    set parsed [alcorn::outcome::parse [alcorn::readfile $path] $path]
    if {[llength [dict get $parsed failed]] > 0} {
        alcorn::fail "$path: measures failed: [dict get $parsed failed]"
    }
    return [dict get $parsed figures]
}

# ngspice prints measure names in lower case
proc alcorn::char::figure {figures name source} {
    set name [string tolower $name]
    if {[file isdirectory $source]} {
        set source [file join $source out.txt]
    }
    if {![dict exists $figures $name]} {
        alcorn::fail "$source: no figure $name"
    }
    return [dict get $figures $name]
}

# LOAD RUNS
# One transient per load on the capacitors of PINS (every output when
# none is named); MEASURES is called with the load's index and returns
# its measure lines.
proc alcorn::char::loadruns {ctx loads stop measures {pins {}}} {
    if {$pins eq {}} {
        set pins [dict get $ctx cell outputs]
    }
    set control {}
    set index 0
    foreach load $loads {
        foreach pin $pins {
            lappend control "alter C$pin=$load"
        }
        lappend control [tran $ctx $stop]
        lappend control {*}[{*}$measures $index]
        incr index
    }
    return $control
}

# Delay from the related pin's COUNT-th EDGE to the output's first EDGE,
# and the output's transition between the slew thresholds
proc alcorn::char::edgemeasures {ctx related relatededge count pin edge index} {
    set in [level $ctx in]
    set half [level $ctx out]
    set low [level $ctx low]
    set high [level $ctx high]
    set transition [expr {$edge eq "rise" ? "trig v($pin) val=$low rise=1 targ v($pin) val=$high rise=1"
        : "trig v($pin) val=$high fall=1 targ v($pin) val=$low fall=1"}]
    return [list \
        "meas tran d_${pin}_${edge}_$index trig v($related) val=$in $relatededge=$count targ v($pin) val=$half $edge=1" \
        "meas tran t_${pin}_${edge}_$index $transition"]
}

# CLOCK TO OUTPUT
# Two clock edges in one transient: the first stores 1, the second 0.
# OUTPUT alone carries the load and is measured; every other output is
# left open, as most designs leave Q_N, because a loaded Q_N makes CLK to
# Q faster.
proc alcorn::char::clockdeck {ctx slew loads output} {
    variable settle
    variable prep
    set cell [dict get $ctx cell]
    set vdd [dict get $ctx vdd]
    set fast [dict get $ctx fast]
    set r [ramp $slew]
    set rise1 [rested [list [list $prep rise $fast]]]
    set fall [expr {$rise1 + $r + $settle}]
    set dchange [expr {$rise1 + $r + 1.5e-9}]
    set rise2 [rested [list [list $fall fall $slew] [list $dchange fall $fast]]]
    set stop [expr {$rise2 + $r + $settle}]
    set clock [dict get $cell clock]
    lassign [clockedges $cell $output] first second

    set sources [list \
        [pwl $clock $clock 0 [list [list $rise1 rise $slew] [list $fall fall $slew] [list $rise2 rise $slew]] $vdd] \
        [pwl [dict get $cell data] [dict get $cell data] 1 [list [list $dchange fall $fast]] $vdd] \
        [pwl [dict get $cell clear] [dict get $cell clear] 0 [list [list $prep rise $fast]] $vdd]]
    set control [loadruns $ctx $loads $stop [list apply {{ctx clock output first second windows index} {
        concat \
            [edgemeasures $ctx $clock rise 1 $output $first $index] \
            [edgemeasures $ctx $clock rise 2 $output $second $index] \
            [list [format "meas tran c1_$index integ i(VVDD) from=%.6g to=%.6g" {*}[lrange $windows 0 1]] \
                [format "meas tran s1_$index find i(VVDD) at=%.6g" [expr {[lindex $windows 1] - 1e-12}]] \
                [format "meas tran c2_$index integ i(VVDD) from=%.6g to=%.6g" {*}[lrange $windows 2 3]] \
                [format "meas tran s2_$index find i(VVDD) at=%.6g" [expr {[lindex $windows 3] - 1e-12}]]]
    } ::alcorn::char} $ctx $clock $output $first $second [list $rise1 $fall $rise2 $stop]] [list $output]]
    lappend control {*}[settle $stop]
    set windows [dict create 1 [expr {$fall - $rise1}] 2 [expr {$stop - $rise2}]]
    set title "[dict get $cell name] clock to $output, slew $slew"
    return [list [deck $ctx $title $sources [loads $ctx [lindex $loads 0] [list $output]] $control] $windows]
}

# The edges of OUTPUT at the clock edge that stores 1 and at the one that
# stores 0: the first output follows the stored value, any other inverts it
proc alcorn::char::clockedges {cell output} {
    set outputs [dict get $cell outputs]
    set index [lsearch -exact $outputs $output]
    if {$index < 0} {
        alcorn::fail "[dict get $cell name] has no output '$output' (outputs: [join $outputs {, }])"
    }
    return [expr {$index == 0 ? {rise fall} : {fall rise}}]
}

# Energy of an edge window from the VDD supply, less the static current
# over the window and the load charge that the supply delivers.
proc alcorn::char::energy {ctx charge static window charged} {
    set vdd [dict get $ctx vdd]
    return [expr {-$vdd * ($charge - $static * $window) - $charged * $vdd * $vdd}]
}

# The share of an event's internal energy that OUTPUT books, in pJ, from
# the run in which it carries LOAD (F) and every other output is open.
# Only a rising output draws its load's charge from VDD, and every output
# switches on these events, so each books an equal share.
proc alcorn::char::share {ctx outputs edge charge static window load} {
    set charged [expr {$edge eq "rise" ? $load : 0.0}]
    return [expr {1e12 * [energy $ctx $charge $static $window $charged] / [llength $outputs]}]
}

proc alcorn::char::clockdir {ctx output index} {
    return [file join [dict get $ctx dir] clock $output s$index]
}

proc alcorn::char::clockjobs {ctx} {
    lassign [dict get $ctx grids delay] slews loads
    set dirs {}
    foreach output [dict get $ctx cell outputs] {
        set index 0
        foreach slew $slews {
            lassign [clockdeck $ctx [expr {$slew * 1e-9}] [lmap load $loads {expr {$load * 1e-12}}] $output] text
            lappend dirs [batch [clockdir $ctx $output $index] $text]
            incr index
        }
    }
    return $dirs
}

proc alcorn::char::clockresults {ctx} {
    set cell [dict get $ctx cell]
    set outputs [dict get $cell outputs]
    lassign [dict get $ctx grids delay] slews loads
    set tables {}
    foreach output $outputs {
        lassign [clockedges $cell $output] first second
        set i 0
        foreach slew $slews {
            set dir [clockdir $ctx $output $i]
            set figures [figures $dir]
            lassign [clockdeck $ctx [expr {$slew * 1e-9}] [lmap load $loads {expr {$load * 1e-12}}] $output] text windows
            set rows {}
            set j 0
            foreach load $loads {
                foreach kind {d t} {
                    foreach edge {rise fall} {
                        set name ${kind}_${output}_$edge
                        dict lappend rows $name [expr {[figure $figures ${name}_$j $dir] * 1e9}]
                    }
                }
                foreach window {1 2} edge [list $first $second] {
                    dict lappend rows e_${output}_$edge [share $ctx $outputs $edge [figure $figures c${window}_$j $dir] \
                        [figure $figures s${window}_$j $dir] [dict get $windows $window] [expr {$load * 1e-12}]]
                }
                incr j
            }
            dict for {name row} $rows {
                dict lappend tables $name $row
            }
            incr i
        }
    }
    return $tables
}

# CLEAR AND PRESET TO OUTPUT
# Q is first clocked to 1 (0 for a preset), the side state of CLK and D
# is set, and then RESET_B (SET_B) falls. OUTPUT alone carries the load
# and is measured, as in the clock decks.
proc alcorn::char::cleardeck {ctx side slew loads output {which clear}} {
    variable settle
    variable prep
    set cell [dict get $ctx cell]
    set edges [outputedge $cell $output $which]
    if {[dict get $cell group] eq "latch"} {
        return [alcorn::latch::cleardeck $ctx $side $slew $loads]
    }
    set vdd [dict get $ctx vdd]
    set fast [dict get $ctx fast]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set async [dict get $cell $which]
    set stored [expr {$which eq "clear"}]
    set r [ramp $slew]
    set clockedges [list [list 0.5e-9 rise $fast] [list 1.5e-9 fall $fast]]
    if {[dict get $side $clock]} {
        lappend clockedges [list 2.5e-9 rise $fast]
    }
    set dataedges {}
    if {[dict get $side $data] != $stored} {
        lappend dataedges [list 3e-9 [expr {$stored ? "fall" : "rise"}] $fast]
    }
    set start [rested [concat [list [list $prep rise $fast]] $clockedges $dataedges]]
    set stop [expr {$start + $r + $settle}]
    set asyncedges [list [list $start fall $slew]]
    if {$async eq $clear} {
        set asyncedges [linsert $asyncedges 0 [list $prep rise $fast]]
        set sources [list [pwl $clock $clock 0 $clockedges $vdd] [pwl $data $data $stored $dataedges $vdd] \
            [pwl $clear $clear 0 $asyncedges $vdd]]
    } else {
        set sources [list [pwl $clock $clock 0 $clockedges $vdd] [pwl $data $data $stored $dataedges $vdd] \
            [pwl $clear $clear 0 [list [list $prep rise $fast]] $vdd] [pwl $async $async 1 $asyncedges $vdd]]
    }
    set control [loadruns $ctx $loads $stop [list apply {{ctx async edges start stop index} {
        concat \
            {*}[lmap {pin edge} $edges {edgemeasures $ctx $async fall 1 $pin $edge $index}] \
            [list [format "meas tran c_$index integ i(VVDD) from=%.6g to=%.6g" $start $stop] \
                [format "meas tran s_$index find i(VVDD) at=%.6g" [expr {$stop - 1e-12}]]]
    } ::alcorn::char} $ctx $async $edges $start $stop] [list $output]]
    lappend control {*}[settle $stop]
    set title "[dict get $cell name] $async to $output, side [join $side], slew $slew"
    return [list [deck $ctx $title $sources [loads $ctx [lindex $loads 0] [list $output]] $control] [expr {$stop - $start}]]
}

# {OUTPUT EDGE} of a clear or preset
proc alcorn::char::outputedge {cell output which} {
    set cleared [cleared $cell $which]
    if {![dict exists $cleared $output]} {
        alcorn::fail "[dict get $cell name] has no output '$output' (outputs: [join [dict get $cell outputs] {, }])"
    }
    return [list $output [dict get $cleared $output]]
}

proc alcorn::char::sides {ctx} {
    set cell [dict get $ctx cell]
    set latch [expr {[dict get $cell group] eq "latch"}]
    set result {}
    foreach c {0 1} {
        foreach d {0 1} {
            # an open latch with D low holds no 1 to clear
            if {$latch && $c == [alcorn::latch::openlevel $cell] && !$d} continue
            lappend result [dict create [dict get $cell clock] $c [dict get $cell data] $d]
        }
    }
    return $result
}

# The output edges that a clear gives: the first output falls, any
# second one rises; a preset the other way round
proc alcorn::char::cleared {cell {which clear}} {
    lassign [dict get $cell outputs] q qn
    lassign [expr {$which eq "clear" ? {fall rise} : {rise fall}}] first second
    return [concat [list $q $first] [expr {$qn eq {} ? {} : [list $qn $second]}]]
}

# Run folders of the clear and the preset arcs
proc alcorn::char::asyncdir {ctx which kind} {
    set name [expr {$which eq "clear" ? $kind : "${kind}_$which"}]
    return [file join [dict get $ctx dir] $name]
}

proc alcorn::char::sidename {side} {
    return [join [lmap {pin level} $side {string cat $pin $level}] _]
}

proc alcorn::char::probedir {ctx which output side end} {
    return [file join [asyncdir $ctx $which probe] $output [sidename $side] s$end]
}

proc alcorn::char::cleardir {ctx which output side index} {
    return [file join [asyncdir $ctx $which clear] $output [sidename $side] s$index]
}

# Probe every side state at the four corners of the grid, each output in
# runs of its own.
proc alcorn::char::probejobs {ctx {which clear}} {
    lassign [dict get $ctx grids delay] slews loads
    set dirs {}
    foreach {output edge} [cleared [dict get $ctx cell] $which] {
        foreach side [sides $ctx] {
            foreach end {0 1} slew [list [lindex $slews 0] [lindex $slews end]] {
                lassign [cleardeck $ctx $side [expr {$slew * 1e-9}] [list [expr {[lindex $loads 0] * 1e-12}] [expr {[lindex $loads end] * 1e-12}]] $output $which] text
                lappend dirs [batch [probedir $ctx $which $output $side $end] $text]
            }
        }
    }
    return $dirs
}

# The states to characterise per output: one if it is slowest at all four
# corners, else all of them.
proc alcorn::char::slowest {ctx {which clear}} {
    set cell [dict get $ctx cell]
    set chosen {}
    foreach {pin edge} [cleared $cell $which] {
        set winners {}
        foreach end {0 1} {
            foreach load {0 1} {
                set best {}
                set worst -1
                foreach side [sides $ctx] {
                    set dir [probedir $ctx $which $pin $side $end]
                    set value [figure [figures $dir] d_${pin}_${edge}_$load $dir]
                    if {$value > $worst} {
                        set worst $value
                        set best $side
                    }
                }
                lappend winners $best
            }
        }
        if {[llength [lsort -unique $winners]] == 1} {
            dict set chosen $pin [list [lindex $winners 0]]
        } else {
            dict set chosen $pin [sides $ctx]
        }
    }
    return $chosen
}

proc alcorn::char::clearjobs {ctx chosen {which clear}} {
    lassign [dict get $ctx grids delay] slews loads
    set dirs {}
    dict for {output states} $chosen {
        foreach side $states {
            set i 0
            foreach slew $slews {
                lassign [cleardeck $ctx $side [expr {$slew * 1e-9}] [lmap load $loads {expr {$load * 1e-12}}] $output $which] text
                lappend dirs [batch [cleardir $ctx $which $output $side $i] $text]
                incr i
            }
        }
    }
    return $dirs
}

# Each entry is the largest over the chosen states.
proc alcorn::char::clearresults {ctx chosen {which clear}} {
    set cell [dict get $ctx cell]
    set outputs [dict get $cell outputs]
    lassign [dict get $ctx grids delay] slews loads
    set tables {}
    foreach {pin edge} [cleared $cell $which] {
        foreach kind {d t e} {
            set rows {}
            set i 0
            foreach slew $slews {
                set row {}
                lassign [cleardeck $ctx [lindex [dict get $chosen $pin] 0] [expr {$slew * 1e-9}] [list 0] $pin $which] text window
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set worst {}
                    foreach side [dict get $chosen $pin] {
                        set dir [cleardir $ctx $which $pin $side $i]
                        set figures [figures $dir]
                        if {$kind eq "e"} {
                            set value [share $ctx $outputs $edge [figure $figures c_$j $dir] [figure $figures s_$j $dir] \
                                $window [expr {[lindex $loads $j] * 1e-12}]]
                        } else {
                            set value [expr {1e9 * [figure $figures ${kind}_${pin}_${edge}_$j $dir]}]
                        }
                        if {$worst eq {} || $value > $worst} {
                            set worst $value
                        }
                    }
                    lappend row $worst
                }
                lappend rows $row
                incr i
            }
            dict set tables ${kind}_${pin}_${edge} $rows
        }
    }
    return $tables
}

# CONSTRAINT RESULTS
# An entry's value, the largest over its histories; with CLOCKED the
# clocked history's boundary where it was searched, with SEARCHED the
# boundary of the history that the search took
proc alcorn::char::entry {dir {which value}} {
    set path [file join $dir result.tcl]
    set result [alcorn::readfile $path]
    if {$which eq "searched"} {
        foreach key {searched clocked} {
            if {[dict exists $result $key]} {
                return [dict get $result $key]
            }
        }
    }
    if {$which eq "clocked" && [dict exists $result clocked]} {
        if {[dict exists $result first] && [dict get $result first] ne "clocked"} {
            alcorn::fail "$path: the clocked history stepped out from the [dict get $result first] one, so it has no boundary of its own"
        }
        return [dict get $result clocked]
    }
    if {![dict exists $result value]} {
        alcorn::fail "$path: no value"
    }
    return [dict get $result value]
}

proc alcorn::char::constraintvalues {ctx name} {
    lassign [dict get $ctx grids $name] pinslews clockslews
    set rows {}
    for {set i 0} {$i < [llength $pinslews]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $clockslews]} {incr j} {
            lappend row [expr {1e9 * [entry [file join [dict get $ctx dir] $name e${i}_$j]]}]
        }
        lappend rows $row
    }
    return $rows
}

# The run folders of every pulse-width entry by PIN_LEVEL, as {slew
# index, folder}: every side state at the first and last slew, the states
# that chose themselves there at the middle slews
proc alcorn::char::pulseentries {ctx} {
    set slews [lindex [dict get $ctx grids pulse] 0]
    set last [expr {[llength $slews] - 1}]
    set result {}
    foreach arc [alcorn::cell::arcs [dict get $ctx cell] min_pulse_width] {
        foreach level [dict get $arc levels] {
            set entries {}
            for {set i 0} {$i <= $last} {incr i} {
                set sides [expr {$i == 0 || $i == $last ? [alcorn::constraint::pulsesides $ctx $arc]
                    : [alcorn::constraint::pulsechosen $ctx $arc $level]}]
                foreach side $sides {
                    lappend entries [list $i [alcorn::constraint::pulsedir $ctx $arc $level $side [lindex $slews $i]]]
                }
            }
            dict set result [dict get $arc pin]_$level $entries
        }
    }
    return $result
}

# Each entry is the widest over the side states.
proc alcorn::char::pulsevalues {ctx} {
    set slews [lindex [dict get $ctx grids pulse] 0]
    set result {}
    dict for {name entries} [pulseentries $ctx] {
        set widest {}
        foreach entry $entries {
            lassign $entry i dir
            set value [expr {1e9 * [entry $dir]}]
            if {[llength $widest] <= $i || $value > [lindex $widest $i]} {
                lset widest $i $value
            }
        }
        dict set result $name [list $slews $widest]
    }
    return $result
}

# RUN
# Everything that needs no other result first, then the clear arcs in
# their slowest states and the middle pulse widths, then the constraint
# tables by diagonal waves. Finished jobs are skipped, so a stopped run
# resumes. With FROM, the tables of another corner of the cell steer
# every constraint prediction.
proc alcorn::char::run {cellname corner {workers 0} {from {}} {refined all}} {
    set ctx [context $cellname $corner $refined]
    set cell [dict get $ctx cell]
    set tables [alcorn::constraint::tables $cell]
    set references {}
    if {$from ne {}} {
        set path [alcorn::path build char $from $cellname tables.tcl]
        if {![file exists $path]} {
            alcorn::fail "$path: no tables of $cellname at $from to start from"
        }
        set references [references [alcorn::readfile $path] $tables $path]
    }
    set ff [expr {[dict get $cell group] eq "ff"}]
    set cleared [expr {[dict get $cell clear] ne {}}]
    set asyncs [concat [expr {$cleared ? "clear" : {}}] [expr {[dict get $cell preset] ne {} ? "preset" : {}}]]
    set kinds [expr {$ff ? {clock} : [dict keys [alcorn::latch::kinds $cell]]}]
    set names [concat [lindex $kinds 0] {passive leakage} [lrange $kinds 1 end] \
        $asyncs pulse [dict keys $tables]]
    set progress [list alcorn::char::progress $ctx $names]

    # The clear arcs are probed in every side state first; latches and
    # clock gates start their other arcs from the enable, the data or the
    # clock alone.
    set first [expr {$ff ? [clockjobs $ctx] : [concat {*}[lmap kind $kinds {alcorn::latch::jobs $ctx $kind}]]}]
    foreach which $asyncs {
        lappend first {*}[probejobs $ctx $which]
    }
    alcorn::jobs::run [concat $first [alcorn::power::passivejobs $ctx] \
        [list [alcorn::power::leakagejob $ctx]] [alcorn::constraint::pulsejobs $ctx]] $workers
    foreach name [concat [lindex $kinds 0] {passive leakage} [lrange $kinds 1 end]] {
        {*}$progress $name
    }
    set chosen {}
    set rest {}
    foreach which $asyncs {
        dict set chosen $which [slowest $ctx $which]
        lappend rest {*}[clearjobs $ctx [dict get $chosen $which] $which]
    }
    alcorn::jobs::run [concat $rest [alcorn::constraint::pulsejobs $ctx rest]] $workers
    foreach name [concat $asyncs pulse] {
        {*}$progress $name
    }
    alcorn::constraint::grid $ctx $tables $references $workers $progress

    # TABLES
    set result [dict create cell $cellname corner $corner vdd [dict get $ctx vdd] temp [dict get $ctx temp] \
        grids [dict get $ctx grids] sides [expr {$cleared ? [dict get $chosen clear] : {}}]]
    if {"preset" in $asyncs} {
        dict set result presetsides [dict get $chosen preset]
    }
    if {$ff} {
        dict set result clock [clockresults $ctx]
    } else {
        foreach kind $kinds {
            dict set result $kind [alcorn::latch::results $ctx $kind]
        }
    }
    foreach which $asyncs {
        dict set result $which [clearresults $ctx [dict get $chosen $which] $which]
    }
    dict for {name table} $tables {
        dict set result constraint $name [constraintvalues $ctx $name]
    }
    dict set result pulse [pulsevalues $ctx]
    dict set result histories [histories $ctx $tables]
    dict set result passive [alcorn::power::passiveresults $ctx]
    dict set result leakage [alcorn::power::leakageresults $ctx]
    set path [file join [dict get $ctx dir] tables.tcl]
    alcorn::writefile $path $result
    return $path
}

# Per constraint and pulse-width table, the entries where a history
# other than the searched one gave the larger value and the largest
# amount by which it did, in ns; with PULSES 0 the constraint tables alone
proc alcorn::char::histories {ctx tables {pulses 1}} {
    set result {}
    dict for {name dirs} [entryfolders $ctx $tables $pulses] {
        set count 0
        set most 0.0
        foreach dir $dirs {
            set larger [expr {1e9 * ([entry $dir] - [entry $dir searched])}]
            if {$larger > 0} {
                incr count
                set most [expr {max($most, $larger)}]
            }
        }
        dict set result $name [list $count [llength $dirs] $most]
    }
    return $result
}

# The run folder of every constraint and pulse-width entry, by table
proc alcorn::char::entryfolders {ctx tables {pulses 1}} {
    set folders {}
    dict for {name table} $tables {
        lassign [dict get $ctx grids $name] pinslews clockslews
        for {set i 0} {$i < [llength $pinslews]} {incr i} {
            for {set j 0} {$j < [llength $clockslews]} {incr j} {
                dict lappend folders $name [file join [dict get $ctx dir] $name e${i}_$j]
            }
        }
    }
    if {$pulses} {
        dict for {name entries} [pulseentries $ctx] {
            dict set folders $name [lmap entry $entries {lindex $entry 1}]
        }
    }
    return $folders
}

# The bisection trials of the constraint and pulse-width entries, as
# {entries N clocked C rest R most M widened W widest X}: the trials of
# the search and of the histories stepped out from it summed over the
# entries, the most that one entry took in all, the entries whose
# searched bracket was widened and the most widenings of one. A secant
# estimate is accepted only inside its bracket, so it widened nothing.
# The relaxed trials that a table shares are not counted.
proc alcorn::char::trials {ctx tables} {
    set entries 0
    set clocked 0
    set rest 0
    set most 0
    set widened 0
    set widest 0
    dict for {name dirs} [entryfolders $ctx $tables] {
        foreach dir $dirs {
            set path [file join $dir result.tcl]
            set result [alcorn::readfile $path]
            if {[catch {dict size $result}] || ![dict exists $result trials]
                    || ![string is entier -strict [dict get $result trials]]} {
                alcorn::fail "$path: no count of trials"
            }
            set own 0
            set order [expr {[dict exists $result order] ? [dict get $result order]
                : [dict exists $result rest] ? "rest" : {}}]
            foreach name $order {
                set history [expr {[dict exists $result $name] ? [dict get $result $name] : {}}]
                if {[catch {dict size $history}] || ![dict exists $history trials]
                        || ![string is entier -strict [dict get $history trials]]} {
                    alcorn::fail "$path: no count of the $name history's trials"
                }
                incr own [dict get $history trials]
            }
            if {[dict exists $result widenings]} {
                set widenings [dict get $result widenings]
                if {![string is entier -strict $widenings] || $widenings < 0} {
                    alcorn::fail "$path: widenings '$widenings' is not a count"
                }
            } elseif {[dict exists $result method] && [dict get $result method] eq "secant"} {
                set widenings 0
            } else {
                alcorn::fail "$path: no count of widenings and no secant estimate"
            }
            incr entries
            incr clocked [dict get $result trials]
            incr rest $own
            set most [expr {max($most, [dict get $result trials] + $own)}]
            if {$widenings > 0} {
                incr widened
            }
            set widest [expr {max($widest, $widenings)}]
        }
    }
    if {$entries == 0} {
        alcorn::fail "[dict get $ctx dir]: no constraint or pulse-width entry"
    }
    return [dict create entries $entries clocked $clocked rest $rest most $most widened $widened widest $widest]
}

# Index vectors and values of another corner's tables, by name, that
# steer the predictions. A table that the other corner does not have yet
# starts from its own neighbours.
proc alcorn::char::references {reference tables source} {
    set result {}
    dict for {name table} $tables {
        if {![dict exists $reference constraint $name]} continue
        if {![dict exists $reference grids $name]} {
            alcorn::fail "$source: no grid of the $name table to start from"
        }
        dict set result $name [list {*}[dict get $reference grids $name] [dict get $reference constraint $name]]
    }
    return $result
}

# One line as each table or wave of constraint entries finishes, with the
# core-minutes spent so far and an estimate of those left. ENTRIES is
# {done total core-minutes} of the constraint entries, once a wave of
# them has run.
proc alcorn::char::progress {ctx names name {entries {}}} {
    variable finished
    if {![info exists finished] || [lindex $finished 0] ne [dict get $ctx dir]} {
        set finished [list [dict get $ctx dir]]
    }
    if {$name ne {}} {
        lappend finished $name
    }
    set minutes 0.0
    foreach {part value} [cpu [dict get $ctx dir]] {
        if {$part eq "refine"} continue
        set minutes [expr {$minutes + $value}]
    }
    puts [format "char %s %s: %s done, %d of %d tables, %.1f core-minutes so far%s" \
        [dict get $ctx cell name] [dict get $ctx corner] [expr {$name eq {} ? "a wave of constraint entries" : $name}] \
        [expr {[llength $finished] - 1}] [llength $names] $minutes [estimate $entries]]
    flush stdout
}

# The constraint entries dominate a cell, and the entries of one wave
# cost about as much as those of the next, so the core-minutes left are
# those of the entries done, per entry, times the entries left.
proc alcorn::char::estimate {entries} {
    if {$entries eq {}} {
        return ", no estimate before the first wave of constraint entries"
    }
    if {[llength $entries] != 3} {
        alcorn::fail "estimate: '$entries' is not {done total core-minutes}"
    }
    lassign $entries count total spent
    if {![string is entier -strict $count] || ![string is entier -strict $total] || ![string is double -strict $spent]
        || $count < 1 || $count > $total || $spent < 0} {
        alcorn::fail "estimate: '$entries' is not {done total core-minutes} with 1 <= done <= total"
    }
    if {$count == $total} {
        return [format ", no constraint entries left (%d done)" $total]
    }
    return [format ", about %.1f core-minutes left (%d of %d constraint entries done)" \
        [expr {$spent / $count * ($total - $count)}] $count $total]
}

proc alcorn::cmd::char {args} {
    if {[llength $args] < 2} {
        alcorn::usage
    }
    set args [lassign $args cellname corner]
    set options [alcorn::options $args {jobs 0 hosts {} from {} refined all}]
    alcorn::jobs::hosts [dict get $options hosts]
    set path [alcorn::char::run $cellname $corner [dict get $options jobs] [dict get $options from] [dict get $options refined]]
    set parts [alcorn::char::cpu [file dirname $path]]
    set total 0.0
    set shares {}
    # the refinement's own folders belong to another step
    foreach part [lsort [dict keys $parts]] {
        if {$part eq "refine"} continue
        set minutes [dict get $parts $part]
        set total [expr {$total + $minutes}]
        lappend shares [format "%s %.1f" $part $minutes]
    }
    puts "char $cellname $corner: tables in [file join {*}[lrange [file split $path] end-4 end]]"
    puts [format "char $cellname $corner: %.1f core-minutes in the run folders (%s)" $total [join $shares {, }]]
}
