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
    return [string map [list @GDS@ $gds @CELL@ $cell @CTHRESH@ $cthresh @RTHRESH@ $rthresh @HALO@ $halo] {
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

# RC
extresist all
ext2spice lvs
ext2spice cthresh @CTHRESH@
ext2spice rthresh @RTHRESH@
ext2spice extresist on
ext2spice -p ext -o rc.spice
quit -noprompt
}]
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

    # Magic's lines but its capacitors
    set lines {}
    set skip 0
    foreach line [split [alcorn::readfile $rcpath] \n] {
        set first [string toupper [string index [string trim $line] 0]]
        if {$first eq "+" && $skip} continue
        set skip [expr {$first eq "C"}]
        if {$skip} continue
        if {[regexp -nocase {^\s*\.ends} $line]} {
            lappend lines {*}$capacitors
        }
        lappend lines $line
    }
    return [join $lines \n]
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

proc alcorn::extract::run {cell settings} {
    set build [alcorn::path build extract]
    set workdir [file join $build work $cell]
    file delete -force $workdir
    file mkdir [file join $workdir ext]
    foreach mode {lvs c rc} {
        file delete -force [file join $build $mode $cell.spice]
    }

    # MAGIC
    set rcfile [alcorn::pdk libs.tech magic ihp-sg13g2.magicrc]
    alcorn::writefile [file join $workdir extract.tcl] [magicscript $cell $settings]
    set log [file join $workdir magic.log]
    set here [pwd]
    cd $workdir
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile extract.tcl >& $log} message]
    cd $here
    foreach mode {lvs c rc} {
        if {![file exists [file join $workdir $mode.spice]]} {
            alcorn::fail "$cell: Magic wrote no $mode netlist ($message); see $log"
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
    alcorn::writefile [file join $workdir rc.spice] \
        [assemble [file join $workdir rc.spice] [file join $workdir c.spice]]
    set ports [kitports $cell]
    dict with settings {}
    foreach mode {lvs c rc} {
        set header [list \
            "* $cell, $mode netlist extracted by Magic $version from the kit GDS" \
            "* cthresh $cthresh fF, rthresh $rthresh ohm, halo $halo um" \
            "* written by bin/alcorn extract"]
        if {$mode eq "rc"} {
            lappend header "* capacitors from the C-only netlist, on the pieces of Magic's resistor network"
        }
        set text [rewrite [file join $workdir $mode.spice] $ports $header]
        set netlists($mode) $text
    }
    foreach mode {lvs c rc} {
        alcorn::writefile [file join $build $mode $cell.spice] $netlists($mode)
    }
    return $version
}

proc alcorn::cmd::extract {cell args} {
    set settings [alcorn::options $args [alcorn::config extract]]
    dict for {name value} $settings {
        if {![string is double -strict $value] || $value < 0} {
            alcorn::fail "$name must be a number of zero or more, not '$value'"
        }
    }
    set version [alcorn::extract::run $cell $settings]
    puts "extract $cell: Magic $version, LVS unique match, netlists in build/extract/{lvs,c,rc}"
}
