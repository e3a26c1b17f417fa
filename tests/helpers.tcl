package require tcltest 2
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require alcorn

set casedir [file join [file dirname [file normalize [info script]]] cases]

# Catch a flow error and return its message, so a test can check what it names.
proc flowerror {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[lindex [dict get $options -errorcode] 0] ne "ALCORN"} {
        return "tcl error: $message"
    }
    return $message
}
