namespace eval alcorn::playback {
    variable relative 0.02    ;# allowed difference of a reduced netlist's figure
    variable absolute 0.001   ;# ns, where this is more than the relative share
}

# FIGURES
# Delay and transition of every arc at the four corner entries of its
# table, flat as "TABLE SIDE slew load" -> ns. The clear arcs are taken
# in every side state.
proc alcorn::playback::figures {ctx} {
    lassign [dict get $ctx grids delay] slews loads
    set result {}
    dict for {name rows} [alcorn::char::clockresults $ctx] {
        if {![string match {[dt]_*} $name]} continue
        foreach slew $slews row $rows {
            foreach load $loads value $row {
                dict set result "$name - $slew $load" $value
            }
        }
    }
    set cell [dict get $ctx cell]
    foreach side [alcorn::char::sides $ctx] {
        set chosen [dict create {*}[concat {*}[lmap pin [dict get $cell outputs] {list $pin [list $side]}]]]
        dict for {name rows} [alcorn::char::clearresults $ctx $chosen] {
            if {![string match {[dt]_*} $name]} continue
            foreach slew $slews row $rows {
                foreach load $loads value $row {
                    dict set result "$name [alcorn::char::sidename $side] $slew $load" $value
                }
            }
        }
    }
    return $result
}

# Entries {label reduced reference} of two sets of figures, which must
# hold the same labels
proc alcorn::playback::pairs {reference reduced name} {
    set missing [lmap label [dict keys $reference] {expr {[dict exists $reduced $label] ? [continue] : $label}}]
    set extra [lmap label [dict keys $reduced] {expr {[dict exists $reference $label] ? [continue] : $label}}]
    if {[llength $missing] > 0 || [llength $extra] > 0} {
        alcorn::fail "playback $name: figures differ in kind (missing: [join $missing {, }]; extra: [join $extra {, }])"
    }
    return [lmap label [lsort [dict keys $reference]] {
        list $label [dict get $reduced $label] [dict get $reference $label]
    }]
}

# The entries past the bound, as {label reduced reference ratio}
proc alcorn::playback::misses {entries} {
    variable relative
    variable absolute
    set result {}
    foreach entry $entries {
        set judged [alcorn::verify::worst [list $entry] $relative $absolute "playback figure"]
        if {[lindex $judged 3] > 1} {
            lappend result $judged
        }
    }
    return $result
}

# RUN
# The RC netlist and each reduced one, in run folders of their own under
# build/playback/CORNER/CELL/NETLIST
proc alcorn::playback::run {cellname corner labels workers} {
    variable relative
    variable absolute
    set ctx [alcorn::char::context $cellname $corner]
    lassign [dict get $ctx grids delay] slews loads
    set ends [list [list [lindex $slews 0] [lindex $slews end]] [list [lindex $loads 0] [lindex $loads end]]]
    dict set ctx grids delay $ends
    set base [alcorn::path build playback $corner $cellname]

    set variants [list rc [dict get $ctx netlist]]
    foreach label $labels {
        set netlist [alcorn::path build extract ticer $label $cellname.spice]
        if {![file exists $netlist]} {
            alcorn::fail "$netlist: no netlist reduced at tau $label; run bin/alcorn extract $cellname --tau $label first"
        }
        alcorn::check::passed $cellname $netlist
        lappend variants ticer-$label $netlist
    }
    # A reduced netlist whose cards equal an earlier one's is not simulated
    # again; above some tau every inner node is gone.
    set contexts {}
    set dirs {}
    set seen {}
    foreach {name netlist} $variants {
        set cards [lsearch -all -inline -not [split [alcorn::readfile $netlist] \n] {\**}]
        if {[dict exists $seen $cards]} {
            dict set contexts $name [dict get $contexts [dict get $seen $cards]]
            continue
        }
        dict set seen $cards $name
        set variant [dict replace $ctx netlist $netlist dir [file join $base $name]]
        dict set contexts $name $variant
        lappend dirs {*}[alcorn::char::clockjobs $variant]
        set chosen {}
        foreach output [dict get $ctx cell outputs] {
            dict set chosen $output [alcorn::char::sides $variant]
        }
        lappend dirs {*}[alcorn::char::clearjobs $variant $chosen]
    }
    alcorn::jobs::run $dirs $workers

    set reference [figures [dict get $contexts rc]]
    set rows {}
    set failed 0
    foreach label $labels {
        set entries [pairs $reference [figures [dict get $contexts ticer-$label]] "tau $label"]
        lassign [alcorn::verify::worst $entries $relative $absolute "playback figure"] worst reduced full ratio
        set misses [misses $entries]
        incr failed [llength $misses]
        set same [file tail [dict get $contexts ticer-$label dir]]
        lappend rows [list $label [llength $entries] $worst $reduced $full $ratio $misses \
            [expr {$same eq "ticer-$label" ? "" : " (the netlist of [string range $same 6 end])"}]]
        puts [format "playback %s %s: tau %s, %d figures, worst %s %+.2f ps (%.2f of the bound), %d misses" \
            $cellname $corner $label [llength $entries] $worst [expr {($reduced - $full) * 1e3}] $ratio [llength $misses]]
        flush stdout
    }
    set minutes 0.0
    foreach name [lsort -unique [lmap {name variant} $contexts {file tail [dict get $variant dir]}]] {
        set minutes [expr {$minutes + [tcl::mathop::+ 0.0 {*}[dict values [alcorn::char::cpu [file join $base $name]]]]}]
    }
    return [list $failed $rows [llength $dirs] $minutes]
}

proc alcorn::cmd::playback {cellname corner args} {
    set options [alcorn::options $args {tau {0.01p 0.1p 1p} jobs 0 report {}}]
    set labels {}
    foreach text [dict get $options tau] {
        if {[catch {alcorn::ticer::tau $text} value]} {
            alcorn::usage $value
        }
        lappend labels [alcorn::ticer::label $value]
    }
    if {[llength $labels] == 0} {
        alcorn::usage "--tau needs one value or more"
    }
    lassign [alcorn::playback::run $cellname $corner $labels [dict get $options jobs]] failed rows decks minutes

    set lines [list "# Playback of the reduced netlists of $cellname at $corner" "" \
        [format "Written by 'bin/alcorn playback %s %s --tau \"%s\"' from %d ngspice decks (%.1f core-minutes). Every delay and transition table of the cell is simulated at its four corner entries on the RC netlist and on each netlist reduced at tau, the clear arcs in every side state. A reduced figure passes within 2 %% or 1 ps of the RC netlist's." \
            $cellname $corner [join $labels] $decks $minutes] "" \
        "| tau | figures | worst figure (table, side, slew ns, load pF) | reduced (ns) | RC (ns) | difference | verdict |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row label count worst reduced full ratio misses same
        lappend lines [format "| %s%s | %d | %s | %.6g | %.6g | %+.2f ps (%+.2f %%) | %s |" $label $same $count $worst \
            $reduced $full [expr {($reduced - $full) * 1e3}] [expr {100.0 * ($reduced - $full) / $full}] \
            [expr {[llength $misses] ? "[llength $misses] misses" : "pass"}]]
    }
    foreach row $rows {
        lassign $row label count worst reduced full ratio misses
        foreach miss $misses {
            lassign $miss which value reference
            lappend lines "" [format "Miss at tau %s: %s, %.6g ns reduced against %.6g ns" $label $which $value $reference]
        }
    }
    alcorn::report [alcorn::path build playback $corner $cellname.md] [dict get $options report] "[join $lines \n]\n"
    set figures [dict create corner $corner decks $decks minutes $minutes]
    foreach row $rows {
        lassign $row label count worst reduced full ratio misses
        dict set figures tau $label [dict create figures $count worst $worst reduced $reduced rc $full ratio $ratio misses [llength $misses]]
    }
    alcorn::writefile [alcorn::path build playback $corner $cellname.tcl] $figures
    if {$failed > 0} {
        alcorn::fail "$cellname $corner: $failed reduced figures miss the RC netlist's"
    }
}
