namespace eval alcorn::cmd {}

# Each step is a proc alcorn::cmd::STEP taking the words after its name.
proc alcorn::main {argv} {
    set steps [lsort [lmap name [info procs ::alcorn::cmd::*] {namespace tail $name}]]
    if {[llength $argv] == 0 || [lindex $argv 0] ni $steps} {
        puts stderr "usage: alcorn STEP ARGS...\nsteps: [join $steps {, }]"
        return 2
    }
    set step [lindex $argv 0]
    if {[catch {alcorn::cmd::$step {*}[lrange $argv 1 end]} message options]} {
        if {[dict get $options -errorcode] eq "ALCORN"} {
            puts stderr "alcorn $step: $message"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        return 1
    }
    return 0
}
