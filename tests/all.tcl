package require tcltest 2
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]

set here [file dirname [file normalize [info script]]]
set log [file join [expr {[info exists ::env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-tests-[pid].txt]
tcltest::configure -testdir $here -singleproc 1 -outfile $log {*}$argv
tcltest::runAllTests

# Read back in a proc, because test files may leave globals of any name.
proc report {here log partial} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    file delete $log
    puts -nonewline $text
    
    # MISSES
    # A failing case stays in the suite; one listed in tests/misses with its
    # reason is reported and does not fail the run, any other failure does.
    set listed {}
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        dict set listed [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
    set names [lsort -unique [lmap {whole name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {set name}]]
    set unlisted [lmap name $names {expr {[dict exists $listed $name] ? [continue] : $name}}]
    set stale [lmap name [dict keys $listed] {expr {$name in $names ? [continue] : $name}}]
    foreach name $names {
        if {[dict exists $listed $name]} {
            puts "listed miss: $name: [dict get $listed $name]"
        }
    }
    if {[llength $unlisted] > 0} {
        puts "failing tests not listed in tests/misses: [join $unlisted {, }]"
    }
    # a run of some files or tests cannot tell a listed miss that passes
    # from one that did not run
    if {$partial} {
        set stale {}
        puts "a run of some tests only: listed misses that did not fail are not judged"
    }
    if {[llength $stale] > 0} {
        puts "listed misses that now pass, to be removed from tests/misses: [join $stale {, }]"
    }
    if {![regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+(\d+)} $text -> skipped] || $skipped > 0} {
        puts "tests were skipped or the summary is missing"
        exit 1
    }
    # a file that stops while it loads runs none of its tests
    set broken [regexp -all -inline -line {^Test file error: .*$} $text]
    if {[llength $broken] > 0} {
        puts "test files that could not run:\n[join $broken \n]"
        exit 1
    }
    exit [expr {[llength $unlisted] + [llength $stale] > 0}]
}
report $here $log [expr {[llength [lmap option $argv {expr {$option in {-file -match -notfile -skip} ? 1 : [continue]}}]] > 0}]
