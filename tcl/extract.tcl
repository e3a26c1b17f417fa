namespace eval alcorn::extract {}

proc alcorn::extract::kitnetlist {} {
    return [alcorn::pdk libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

# Port order of a cell in the kit's SPICE netlist
proc alcorn::extract::kitports {cell} {
    set path [kitnetlist]
    set number 0
    foreach line [split [alcorn::readfile $path] \n] {
        incr number
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> ports]} {
            return [string trim $ports]
        }
    }
    alcorn::fail "$path: no subcircuit $cell"
}

proc alcorn::extract::magicscript {cell settings} {
    set gds [alcorn::pdk libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    dict with settings {}
    set script {
gds readonly true
gds flatten true
gds read @GDS@
load @CELL@
select top cell
extract path ext
extract halo @HALO@
extract all

# LVS
ext2spice lvs
ext2spice -p ext -o lvs.spice

# C-ONLY
ext2spice lvs
ext2spice cthresh @CTHRESH@
ext2spice rthresh @RTHRESH@
ext2spice -p ext -o c.spice
}
    if {$mode eq "rc"} {
        append script {
# RC
extresist all
ext2spice lvs
ext2spice cthresh @CTHRESH@
ext2spice rthresh @RTHRESH@
ext2spice extresist on
ext2spice -p ext -o rc.spice
}
    }
    append script "quit -noprompt\n"
    return [string map [list @GDS@ $gds @CELL@ $cell @CTHRESH@ $cthresh @RTHRESH@ $rthresh @HALO@ $halo] $script]
}

# Put the header lines first and the subcircuit ports in the kit's order.
proc alcorn::extract::rewrite {path ports header} {
    set lines {}
    set found 0
    foreach line [split [alcorn::readfile $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name own]} {
            if {[lsort $own] ne [lsort $ports]} {
                alcorn::fail "$path: ports '$own' are not the kit's '$ports'"
            }
            set line ".subckt $name $ports"
            set found 1
        }
        lappend lines $line
    }
    if {!$found} {
        alcorn::fail "$path: no .subckt line"
    }
    return "[join $header \n]\n[join $lines \n]"
}

# RC CAPACITANCE
# Magic 8.3.629's extresist books each resisted net's coupling capacitance
# as capacitance to VSS on the net's pieces, drops the net's own substrate
# capacitance, and keeps the couplings between nets it did not split, so
# a net's total moves by -34 % to +39 % against the C-only netlist of the
# same .ext (a_2420_412# has 0.283 fF to VSS and 0.677 fF of coupling, and
# its pieces get 0.677 fF to VSS). The RC netlist is therefore assembled
# from Magic's devices and resistors and the C-only capacitors, each end
# placed on the piece of its net that Magic gave the most capacitance.
proc alcorn::extract::assemble {rcpath cpath} {
    set rc [alcorn::spice::read $rcpath]
    set conly [alcorn::spice::read $cpath]

    # pieces and their weights
    set weight {}
    foreach element [dict get $rc elements] {
        foreach node [dict get $element nodes] {
            set base [regsub {\.[nt][0-9]+$} $node ""]
            if {![dict exists $weight $base $node]} {
                dict set weight $base $node 0.0
            }
            if {[dict get $element kind] eq "C"} {
                dict set weight $base $node [expr {[dict get $weight $base $node] + [dict get $element value]}]
            }
        }
    }
    foreach port [dict get $rc ports] {
        if {![dict exists $weight $port $port]} {
            dict set weight $port $port 0.0
        }
    }
    set anchor {}
    dict for {base pieces} $weight {
        set best {}
        set most -1.0
        foreach node [lsort [dict keys $pieces]] {
            if {[dict get $pieces $node] > $most} {
                set most [dict get $pieces $node]
                set best $node
            }
        }
        dict set anchor $base $best
    }

    # capacitors of the C-only netlist
    set capacitors {}
    set count 0
    foreach element [dict get $conly elements] {
        if {[dict get $element kind] ne "C"} continue
        set ends {}
        foreach node [dict get $element nodes] {
            set base [regsub {#$} $node ""]
            if {![dict exists $anchor $base]} {
                alcorn::fail "$cpath:[dict get $element line]: net $node has no piece in $rcpath"
            }
            lappend ends [dict get $anchor $base]
        }
        lappend capacitors [format "C%d %s %s %.6gf" $count {*}$ends [expr {[dict get $element value] * 1e15}]]
        incr count
    }

    return [alcorn::spice::replace $rcpath C $capacitors]
}

proc alcorn::extract::lvs {cell netlist workdir} {
    if {![file readable $netlist]} {
        alcorn::fail "$netlist: no netlist of $cell to compare"
    }
    set kit [file join $workdir kit.spice]
    set text {}
    set inside 0
    foreach line [split [alcorn::readfile [kitnetlist]] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            append text $line \n
            if {[regexp -nocase {^\.ends} $line]} break
        }
    }
    alcorn::writefile $kit $text
    set setup [alcorn::pdk libs.tech netgen ihp-sg13g2_setup.tcl]
    set report [file join $workdir lvs.report]
    if {[catch {exec netgen -batch lvs "$netlist $cell" "$kit $cell" $setup $report >& [file join $workdir netgen.log]} message]} {
        alcorn::fail "$cell: netgen failed: $message"
    }
    set result [alcorn::readfile $report]
    if {![regexp {Final result:\s*Circuits match uniquely\.} $result]} {
        set final [lindex [regexp -inline {Final result:[^\n]*} $result] 0]
        alcorn::fail "$cell: LVS against the kit netlist is not a unique match ($final); see $report"
    }
    return $report
}

# Netlists that a run may leave: one per mode and one per tau, with the
# list of what the run wrote, which the check reads
proc alcorn::extract::outputs {cell} {
    set build [alcorn::path build extract]
    set paths [list [file join $build $cell.list]]
    foreach mode {lvs c rc} {
        lappend paths [file join $build $mode $cell.spice]
    }
    lappend paths {*}[glob -nocomplain -directory [file join $build ticer] -- [file join * $cell.spice]]
    return $paths
}

# The list of written netlists: one line of mode, tau label and path
proc alcorn::extract::written {cell} {
    set path [alcorn::path build extract $cell.list]
    set result {}
    set number 0
    foreach line [split [alcorn::readfile $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3 || [lindex $line 0] ni {lvs c rc ticer}} {
            alcorn::fail "$path:$number: cannot parse '$line'"
        }
        lappend result $line
    }
    if {[lsearch -index 0 $result lvs] < 0 || [lsearch -index 0 $result c] < 0} {
        alcorn::fail "$path: no LVS or C-only netlist listed"
    }
    return $result
}

proc alcorn::extract::run {cell settings} {
    set build [alcorn::path build extract]
    set workdir [file join $build work $cell]
    file delete -force $workdir
    file mkdir [file join $workdir ext]
    foreach path [outputs $cell] {
        file delete -force $path
    }
    dict with settings {}
    set modes [expr {$mode eq "c" ? {lvs c} : {lvs c rc}}]

    # MAGIC
    set rcfile [alcorn::pdk libs.tech magic ihp-sg13g2.magicrc]
    alcorn::writefile [file join $workdir extract.tcl] [magicscript $cell $settings]
    set log [file join $workdir magic.log]
    set here [pwd]
    cd $workdir
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile extract.tcl >& $log} message]
    cd $here
    foreach name $modes {
        if {![file exists [file join $workdir $name.spice]]} {
            alcorn::fail "$cell: Magic wrote no $name netlist ($message); see $log"
        }
    }
    set version unknown
    regexp {Magic (\d+\.\d+) revision (\d+)} [alcorn::readfile $log] -> major revision
    if {[info exists major]} {
        set version $major.$revision
    }

    # LVS
    lvs $cell [file join $workdir lvs.spice] $workdir

    # NETLISTS
    set ports [kitports $cell]
    set thresholds "* cthresh $cthresh fF, rthresh $rthresh ohm, halo $halo um"
    if {"rc" in $modes} {
        alcorn::writefile [file join $workdir rc.spice] \
            [assemble [file join $workdir rc.spice] [file join $workdir c.spice]]
    }
    set netlists {}
    foreach name $modes {
        set header [list "* $cell, $name netlist extracted by Magic $version from the kit GDS" \
            $thresholds "* written by bin/alcorn extract"]
        if {$name eq "rc"} {
            lappend header "* capacitors from the C-only netlist, on the pieces of Magic's resistor network"
        }
        dict set netlists [list $name -] [rewrite [file join $workdir $name.spice] $ports $header]
    }

    # REDUCTION
    foreach value $tau {
        set label [alcorn::ticer::label $value]
        lassign [alcorn::ticer::netlist [file join $workdir rc.spice] $value] text eliminated
        set reduced [file join $workdir ticer-$label.spice]
        alcorn::writefile $reduced $text
        set header [list "* $cell, rc netlist reduced at tau $label ([format %g $value] s): $eliminated inner nodes eliminated" \
            $thresholds "* written by bin/alcorn extract from Magic $version's extraction of the kit GDS"]
        dict set netlists [list ticer $label] [rewrite $reduced $ports $header]
    }

    # Written last, each through a temporary name, the list after the netlists
    set listed {}
    dict for {key text} $netlists {
        lassign $key name label
        set path [expr {$name eq "ticer" ? [file join $build ticer $label $cell.spice] : [file join $build $name $cell.spice]}]
        alcorn::writefile $path $text
        lappend listed [list $name $label [file join build extract {*}[lrange [file split $path] end-[expr {$name eq "ticer" ? 2 : 1}] end]]]
    }
    alcorn::writefile [file join $build $cell.list] [join $listed \n]\n
    return $version
}

proc alcorn::cmd::extract {cell args} {
    set settings [alcorn::options $args [alcorn::config extract]]
    foreach name {cthresh rthresh halo} {
        set value [dict get $settings $name]
        if {![string is double -strict $value] || $value < 0} {
            alcorn::usage "--$name must be a number of zero or more, not '$value'"
        }
    }
    if {[dict get $settings mode] ni {c rc}} {
        alcorn::usage "--mode must be c or rc, not '[dict get $settings mode]'"
    }
    set taus {}
    foreach text [dict get $settings tau] {
        if {[catch {alcorn::ticer::tau $text} value]} {
            alcorn::usage $value
        }
        lappend taus $value
    }
    if {[llength $taus] > 0 && [dict get $settings mode] ne "rc"} {
        alcorn::usage "--tau reduces the RC netlist, so it needs --mode rc"
    }
    dict set settings tau $taus
    set version [alcorn::extract::run $cell $settings]
    set names [lmap line [alcorn::extract::written $cell] {
        expr {[lindex $line 0] eq "ticer" ? "ticer [lindex $line 1]" : [lindex $line 0]}
    }]
    puts "extract $cell: Magic $version, LVS unique match, netlists [join $names {, }] in build/extract"
}
