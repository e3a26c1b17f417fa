namespace eval alcorn {}

# ERRORS
# Every stop of the flow goes through fail, so the caller can tell a
# flow error (ALCORN code) from a Tcl bug.
proc alcorn::fail {message} {
    return -code error -errorcode {ALCORN} $message
}

proc alcorn::path {args} {
    variable root
    return [file join $root {*}$args]
}

proc alcorn::pdk {args} {
    if {![info exists ::env(PDK_ROOT)]} {
        alcorn::fail "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 {*}$args]
}

proc alcorn::readfile {path} {
    if {![file readable $path]} {
        alcorn::fail "$path: cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write through a temporary name, so an interrupted step never leaves a
# half-written file that a later step could pick up.
proc alcorn::writefile {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# Read a config file of plain 'set name value' lines into a dict.
proc alcorn::config {name} {
    set path [alcorn::path config $name.tcl]
    set interp [interp create -safe]
    if {[catch {$interp invokehidden source $path} message]} {
        interp delete $interp
        alcorn::fail "$path: $message"
    }
    set result {}
    foreach variable [$interp eval {info vars}] {
        if {[$interp eval [list array exists $variable]]} continue
        if {$variable in {tcl_interactive tcl_version tcl_patchLevel tcl_platform}} continue
        dict set result $variable [$interp eval [list set $variable]]
    }
    interp delete $interp
    return $result
}

# A check's Markdown report: kept under build/, copied to REPORT when one
# is named, and printed.
proc alcorn::report {built report text} {
    alcorn::writefile $built $text
    if {$report ne {}} {
        alcorn::writefile $report $text
    }
    puts $text
}

# Command options: DEFAULTS maps each name (without --) to its value.
proc alcorn::options {words defaults} {
    set result $defaults
    if {[llength $words] % 2} {
        alcorn::usage "option [lindex $words end] has no value"
    }
    foreach {option value} $words {
        set name [string range $option 2 end]
        if {[string range $option 0 1] ne "--" || ![dict exists $defaults $name]} {
            alcorn::usage "unknown option $option"
        }
        dict set result $name $value
    }
    return $result
}

# SPICE NUMBERS
# Engineering suffixes only; a trailing unit such as 'pF' is refused, because
# Magic never writes one and a stray letter is more likely a garbled line.
proc alcorn::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $lower -> mantissa suffix]} {
        alcorn::fail "not a number: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    if {![dict exists $scale $suffix]} {
        alcorn::fail "unknown suffix in '$text'"
    }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}
