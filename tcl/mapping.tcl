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

# TIMING CHECKS
# Timing checks that OpenSTA reports on a mapped design, by kind
proc alcorn::mapping::checks {text source} {
    set result [dict create setup 0 hold 0 recovery 0 removal 0]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*\S+\s+\S+\s+library (setup|hold|recovery|removal) time$} $line -> kind]} {
            dict incr result $kind
        } elseif {[regexp {^(Error|Warning)} $line]} {
            alcorn::fail "$source:$number: OpenSTA: $line"
        }
    }
    return $result
}

# Every flip-flop must carry a check of each kind, so that a library
# whose flip-flops lack constraints cannot pass a design silently.
proc alcorn::mapping::covered {checks flops source} {
    foreach kind {setup hold recovery removal} {
        set count [dict get $checks $kind]
        if {$count != $flops} {
            alcorn::fail "$source: OpenSTA times $count $kind checks where $flops flip-flops need one each"
        }
    }
    return $flops
}

# Cells of a library
proc alcorn::mapping::cells {library} {
    return [lmap {whole name} [regexp -all -inline {cell \((\S+)\)} [alcorn::readfile $library]] {set name}]
}

# A design mapped by Yosys from a script in synth/ with its fields filled;
# returns how many of its cells are the library's, which must be FLOPS.
proc alcorn::mapping::synthesise {dir name fields library flops} {
    set stat [dict get $fields @STAT@]
    file delete $stat
    alcorn::writefile [file join $dir $name.ys] [string map $fields [alcorn::readfile [alcorn::path synth $name.ys]]]
    set log [file join $dir $name-yosys.log]
    if {[catch {exec yosys -q -l $log -s [file join $dir $name.ys] >& /dev/null} message]} {
        alcorn::fail "$log: Yosys failed: $message"
    }
    return [judge [counts [alcorn::readfile $stat] $stat] [cells $library] $flops $stat]
}

# A design of the project's flip-flops alone, mapped by Yosys and timed by
# OpenSTA on the library by itself
proc alcorn::mapping::shift {library dir} {
    set netlist [file join $dir shift.v]
    file delete $netlist
    set fields [list @DESIGN@ [alcorn::path synth shift.v] @TOP@ shift @LIBERTY@ $library \
        @STAT@ [file join $dir shift-stat.txt] @NETLIST@ $netlist]
    set flops [synthesise $dir shift $fields $library 4]
    alcorn::writefile [file join $dir shift-sta.tcl] [string map $fields [alcorn::readfile [alcorn::path synth shift.sta]]]
    set log [alcorn::verify::runsta $dir shift-sta]
    return [covered [checks [alcorn::readfile $log] $log] $flops $log]
}

proc alcorn::cmd::mapping {args} {
    if {[llength $args] != 1} {
        alcorn::usage
    }
    set library [file normalize [lindex $args 0]]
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
    set fields [list @DESIGN@ [alcorn::path synth counter.v] @TOP@ counter \
        @LIBERTY@ $library @KIT@ $kit @STAT@ [file join $dir stat.txt]]
    set mapped [alcorn::mapping::synthesise $dir map $fields $library 4]
    puts "mapping $corner: the counter maps its $mapped flip-flops to [join [lsort -unique [alcorn::mapping::cells $library]] {, }]"
    set timed [alcorn::mapping::shift $library $dir]
    puts "mapping $corner: OpenSTA times a setup, hold, recovery and removal check on each of the shift register's $timed flip-flops"

    # latches, where the library holds any
    set latches [alcorn::mapping::latches $library]
    if {$latches eq {}} {
        puts "mapping $corner: the library holds no latch, so the latch design is not mapped"
        return
    }
    set fields [list @DESIGN@ [alcorn::path synth latches.v] @TOP@ latches \
        @LIBERTY@ $library @KIT@ $kit @STAT@ [file join $dir latches-stat.txt]]
    set mapped [alcorn::mapping::synthesise $dir map $fields $library 2]
    puts "mapping $corner: the latch design maps its $mapped latches to the library's [join $latches {, }]"
}

# Cells of a library whose storage is a latch group
proc alcorn::mapping::latches {library} {
    set result {}
    set name {}
    foreach line [split [alcorn::readfile $library] \n] {
        if {[regexp {^  cell \((\S+)\)} $line -> found]} {
            set name $found
        } elseif {$name ne {} && [regexp {^    latch \(} $line]} {
            lappend result $name
        }
    }
    return $result
}
