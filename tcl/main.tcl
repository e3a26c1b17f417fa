namespace eval alcorn::cmd {}

namespace eval alcorn {
    # arguments of each step, for its usage line
    variable usages {
        corners  {[KIT]}
        extract  {CELL [--mode c|rc] [--cthresh FF] [--rthresh OHM] [--halo UM] [--tau SECONDS...]}
        check    {CELL}
        extraction {CELL... [--corner CORNER] [--report FILE]}
        char     {CELL CORNER [--jobs N] [--hosts FILE] [--from CORNER] [--refined TABLES|all]}
        release  {CORNER --cells CELLS [--jobs N] [--hosts FILE] [--from CORNER] [--assemble 0|1] [--output FILE]}
        outputs  {CORNER [--cells CELLS] [--library FILE] [--output FILE] [--jobs N]}
        outputsummary {--corners CORNERS [--report FILE]}
        rebuild  {CORNER [--cells CELLS] [--library FILE] [--output FILE] [--jobs N]}
        rebuildsummary {--corners CORNERS [--report FILE]}
        summary  {[--corners CORNERS] [--cells CELLS] [--report FILE]}
        liberty  {CORNER [--cells CELLS] [--output FILE] [--leave-out TYPES]}
        refine   {CELL CORNER [--tables TABLES] [--jobs N] [--hosts FILE]}
        verify   {CELL CORNER [--library FILE] [--report FILE] [--jobs N]}
        constraints {CELL CORNER [--library FILE] [--report FILE] [--jobs N] [--pairs N] [--bisect first|all] [--tables TABLES]}
        paths    {CELL CORNER [--block gated|flops] [--library FILE] [--others FILE] [--report FILE]}
        mapping  {LIBRARY}
        playback {CELL CORNER [--tau SECONDS...] [--jobs N] [--report FILE]}
        settle   {CELL CORNER [--tables TABLES] [--jobs N] [--sweep SECONDS...] [--report FILE]}
        history  {CELL CORNER [--tables TABLES] [--jobs N] [--report FILE]}
        histories {--corners CORNERS --cells CELLS [--report FILE]}
        trial    {DIR}
        inversion {CELL typ|slow|fast [--arcs ARCS] [--curves ARCS] [--jobs N] [--check REPORT] [--second 0|1]}
        inversions {[--report FILE]}
    }
}

# A wrong call of a step: main prints the message and the step's usage.
proc alcorn::usage {{message {wrong arguments}}} {
    return -code error -errorcode {ALCORN USAGE} $message
}

# Each step is a proc alcorn::cmd::STEP taking the words after its name.
proc alcorn::main {argv} {
    variable usages
    set steps [lsort [lmap name [info procs ::alcorn::cmd::*] {namespace tail $name}]]
    if {[llength $argv] == 0 || [lindex $argv 0] ni $steps} {
        puts stderr "usage: alcorn STEP ARGS...\nsteps: [join $steps {, }]"
        return 2
    }
    set step [lindex $argv 0]
    if {[catch {alcorn::cmd::$step {*}[lrange $argv 1 end]} message options]} {
        set code [dict get $options -errorcode]
        set wrongargs [expr {[lrange $code 0 1] eq {TCL WRONGARGS}
            && [string match "wrong # args: should be \"alcorn::cmd::$step*" $message]}]
        if {$code eq {ALCORN USAGE} || $wrongargs} {
            if {!$wrongargs} {
                puts stderr "alcorn $step: $message"
            }
            set text [expr {[dict exists $usages $step] ? [dict get $usages $step] : "ARGS..."}]
            puts stderr "usage: alcorn $step $text"
            return 2
        }
        if {[lindex $code 0] eq "ALCORN"} {
            puts stderr "alcorn $step: $message"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        return 1
    }
    return 0
}
