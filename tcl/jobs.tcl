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

# A step's --hosts option: every later wave goes to GNU parallel
proc alcorn::jobs::hosts {path} {
    if {$path ne ""} {
        set ::env(ALCORN_HOSTS) [file normalize $path]
    }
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
    if {[info exists ::env(ALCORN_HOSTS)] && $::env(ALCORN_HOSTS) ne "" && [llength $queue] > 0} {
        parallel $queue $workers $::env(ALCORN_HOSTS)
        set queue {}
    }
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
        failed $dir [expr {$status ? $message : {no done file}}]
    }
    incr running -1
}

proc alcorn::jobs::failed {dir reason} {
    variable failures
    set tail {}
    catch {set tail [string trim [string range [alcorn::readfile [file join $dir run.out]] end-400 end]]}
    lappend failures "$dir: $reason $tail"
}

# GNU PARALLEL
# The whole wave goes to GNU parallel with the sshlogin file HOSTS, WORKERS
# jobs on each host. The hosts must see the project folder at the same
# path. Parallel runs an empty sshlogin file on the local host, so a file
# that names no host is refused here.
proc alcorn::jobs::parallel {dirs workers hosts} {
    if {![file readable $hosts]} {
        alcorn::fail "$hosts: no such sshlogin file"
    }
    set logins [lmap line [split [alcorn::readfile $hosts] \n] {
        set line [string trim $line]
        expr {$line eq "" || [string index $line 0] eq "#" ? [continue] : $line}
    }]
    if {[llength $logins] == 0} {
        alcorn::fail "$hosts: names no host"
    }
    if {[auto_execok parallel] eq ""} {
        alcorn::fail "GNU parallel is not on PATH, and $hosts asks for it"
    }
    foreach dir $dirs {
        file delete -force [file join $dir done]
    }
    set status [catch {exec parallel --will-cite --sshloginfile $hosts --jobs $workers --halt never \
        {cd {} && sh run.sh > run.out 2>&1} << "[join $dirs \n]\n" 2>@1} message]
    foreach dir $dirs {
        if {![finished $dir]} {
            failed $dir [expr {$status ? "no done file after GNU parallel ([lindex [split $message \n] 0])" : "no done file"}]
        }
    }
}
