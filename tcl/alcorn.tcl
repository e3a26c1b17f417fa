package require Tcl 8.6

namespace eval alcorn {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable parts {util main spice libhdr corners extract ticer check latch interp outcome bisect session jobs cell char constraint recheck power refine liberty verify paths mapping playback release outputs rebuild settle history inversion}
}

foreach part $alcorn::parts {
    set path [file join $alcorn::root tcl $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}

package provide alcorn 0.1
