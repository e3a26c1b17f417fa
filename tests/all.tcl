package require tcltest 2
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
tcltest::runAllTests
