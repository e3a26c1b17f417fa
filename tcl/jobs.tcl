namespace eval alcorn::jobs {
    variable running 0
    variable failures {}
}

# A job is a folder with run.sh. It has finished when its 'done' file
# exists, which run.sh writes last, so a stopped build reruns only the
# folders without one.
proc alcorn::jobs::finished {dir} {
    return [file exists [file join $dir done]]
}

proc alcorn::jobs::run {dirs {workers 0}} {
    variable running
    variable failures
    if {$workers <= 0 && [info exists ::env(ALCORN_JOBS)]} {
        set workers $::env(ALCORN_JOBS)
    }
    if {$workers <= 0} {
        set workers [dict get [alcorn::config spice] jobs]
    }
    set queue [lmap dir $dirs {expr {[finished $dir] ? [continue] : $dir}}]
    set failures {}
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set dir [lindex $queue 0]
            set queue [lrange $queue 1 end]
            start $dir
        }
        if {$running > 0} {
            vwait alcorn::jobs::running
        }
    }
    if {[llength $failures] > 0} {
        set shown [lrange $failures 0 9]
        alcorn::fail "[llength $failures] of [llength $dirs] jobs failed:\n[join $shown \n]"
    }
}

proc alcorn::jobs::start {dir} {
    variable running
    variable failures
    if {![file exists [file join $dir run.sh]]} {
        lappend failures "$dir: no run.sh"
        return
    }
    file delete -force [file join $dir done]
    set channel [open [list | sh -c "cd '$dir' && sh run.sh > run.out 2>&1" 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list alcorn::jobs::ended $channel $dir]
    incr running
}

proc alcorn::jobs::ended {channel dir} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    if {$status || ![finished $dir]} {
        set tail {}
        catch {set tail [string trim [string range [alcorn::readfile [file join $dir run.out]] end-400 end]]}
        lappend failures "$dir: [expr {$status ? $message : {no done file}}] $tail"
    }
    incr running -1
}
