namespace eval alcorn::mapping {}

# Cell counts of a Yosys 'stat' report; internal cells such as $_DFF_PN0_
# are kept under their own names so a left-over one shows.
proc alcorn::mapping::counts {text source} {
    set result {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(\d+)\s+cells\s*$} $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp {^\s*(\d+)\s+(\S+)\s*$} $line -> count cell]} {
            dict incr result $cell $count
        } elseif {[string trim $line] eq ""} {
            break
        } else {
            alcorn::fail "$source:$number: cannot read '[string trim $line]'"
        }
    }
    if {!$inside} {
        alcorn::fail "$source: no cell count"
    }
    return $result
}

# The design's flip-flops must all be the project's cells.
proc alcorn::mapping::judge {counts cells flops source} {
    set mapped 0
    dict for {cell count} $counts {
        if {[string match {$*} $cell]} {
            alcorn::fail "$source: $count unmapped $cell"
        }
        if {$cell in $cells} {
            incr mapped $count
        }
    }
    if {$mapped != $flops} {
        alcorn::fail "$source: $mapped of the project's cells where $flops flip-flops were expected"
    }
    return $mapped
}

proc alcorn::cmd::mapping {library args} {
    set library [file normalize $library]
    if {![file exists $library]} {
        alcorn::fail "$library: no library to map with"
    }
    set corner [lindex [regexp -inline {sg13g2_alcorn_(\S+)\.lib$} [file tail $library]] 1]
    if {$corner eq {}} {
        alcorn::fail "$library: not an ALCORN library name"
    }
    # gates from the kit's library of the same family, which for a corner
    # the kit lacks is the one its header comes from
    set kit [dict get [alcorn::corners::spec $corner] source]
    set dir [alcorn::path build mapping $corner]
    file mkdir $dir
    set stat [file join $dir stat.txt]
    file delete $stat
    set script [string map [list @DESIGN@ [alcorn::path synth counter.v] @TOP@ counter \
        @LIBERTY@ $library @KIT@ $kit @STAT@ $stat] [alcorn::readfile [alcorn::path synth map.ys]]]
    alcorn::writefile [file join $dir map.ys] $script
    set log [file join $dir yosys.log]
    if {[catch {exec yosys -q -l $log -s [file join $dir map.ys] >& /dev/null} message]} {
        alcorn::fail "$log: Yosys failed: $message"
    }
    set cells [regexp -all -inline {cell \((\S+)\)} [alcorn::readfile $library]]
    set cells [lmap {whole name} $cells {set name}]
    set mapped [alcorn::mapping::judge [alcorn::mapping::counts [alcorn::readfile $stat] $stat] $cells 4 $stat]
    puts "mapping $corner: the counter maps its $mapped flip-flops to [join [lsort -unique $cells] {, }]"
}
