source [file join [file dirname [info script]] helpers.tcl]
set globals [info globals]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-jobs-[pid]]
file delete -force $scratch
file mkdir $scratch

# A job folder whose run.sh counts its runs in the file 'runs'
proc counting {name {status 0}} {
    set dir [file join $::scratch $name]
    alcorn::writefile [file join $dir run.sh] "echo run >> runs\nexit $status\n"
    return $dir
}

proc runs {dir} {
    set path [file join $dir runs]
    expr {[file exists $path] ? [llength [split [string trim [alcorn::readfile $path]] \n]] : 0}
}

# A job as the characterisation writes it, counting its runs
proc deckjob {name deck {extra {}}} {
    alcorn::char::job [file join $::scratch $name] $deck "echo run >> runs" $extra
}

# RUNNING
test run-1 {every job runs once and leaves its done file} -body {
    set dirs [list [deckjob run1a "* a"] [deckjob run1b "* b"] [deckjob run1c "* c"]]
    alcorn::jobs::run $dirs 2
    lmap dir $dirs {list [runs $dir] [alcorn::jobs::finished $dir]}
} -result {{1 1} {1 1} {1 1}}

test run-2 {a finished job is skipped} -body {
    set dir [counting skipped]
    alcorn::writefile [file join $dir done] ""
    alcorn::jobs::run [list $dir] 1
    runs $dir
} -result 0

# RESUMING
test resume-1 {a job with the same deck and settings is not run again} -body {
    set dir [deckjob same "* deck" {job.tcl {rule flipflop}}]
    alcorn::jobs::run [list $dir] 1
    deckjob same "* deck" {job.tcl {rule flipflop}}
    alcorn::jobs::run [list $dir] 1
    runs $dir
} -result 1

test resume-2 {a job whose deck changed is run again} -body {
    set dir [deckjob changed "* deck"]
    alcorn::jobs::run [list $dir] 1
    deckjob changed "* deck, second version"
    list [alcorn::jobs::finished $dir] [alcorn::jobs::run [list $dir] 1] [runs $dir]
} -result {0 {} 2}

test resume-3 {a job whose settings changed is run again} -body {
    set dir [deckjob settings "* deck" {job.tcl {relaxed 6.31e-10}}]
    alcorn::jobs::run [list $dir] 1
    deckjob settings "* deck" {job.tcl {relaxed 6.32e-10}}
    alcorn::jobs::run [list $dir] 1
    runs $dir
} -result 2

# FAILURES
test fail-1 {a job that exits non-zero is reported by folder} -body {
    set good [deckjob good "* good"]
    set bad [counting bad 3]
    flowerror {alcorn::jobs::run [list $good $bad] 2}
} -match glob -result "1 of 2 jobs failed:\n[file join $scratch bad]: child process exited abnormally*"

test fail-2 {a job that ends without its done file is reported by folder} -body {
    set dir [counting nodone]
    flowerror {alcorn::jobs::run [list $dir] 1}
} -match glob -result "1 of 1 jobs failed:\n[file join $scratch nodone]: no done file*"

test fail-3 {a job's own output tail is in the report} -body {
    set dir [file join $scratch tail]
    alcorn::writefile [file join $dir run.sh] "echo 'deck.sp: no such model' >&2\nexit 1\n"
    flowerror {alcorn::jobs::run [list $dir] 1}
} -match glob -result "*[file join $scratch tail]:*deck.sp: no such model"

# A folder that cannot be entered is a failing job too. The run goes in a
# child process with a time limit, because a hang must end the test.
test fail-4 {a job folder that is missing is reported by folder} -body {
    set script [file join $scratch missing.tcl]
    alcorn::writefile $script [join [list \
        [list lappend auto_path [file join $alcorn::root tcl]] \
        "package require alcorn" \
        [list catch [list alcorn::jobs::run [list [file join $scratch missing]] 1] message] \
        {puts $message}] \n]
    catch {exec timeout 5 tclsh $script 2>@1} output options
    list [dict get $options -code] $output
} -match glob -result "0 {1 of 1 jobs failed:\n[file join $scratch missing]: *}"

# GNU PARALLEL
# A wave goes to GNU parallel when ALCORN_HOSTS names an sshlogin file; ':'
# is the local host.
proc hostfile {name text} {
    set path [file join $::scratch $name.hosts]
    alcorn::writefile $path $text
    return $path
}

proc overhosts {path script} {
    set ::env(ALCORN_HOSTS) $path
    try {
        uplevel 1 $script
    } finally {
        unset ::env(ALCORN_HOSTS)
    }
}

test parallel-1 {every job runs once through GNU parallel and leaves its done file} -body {
    set dirs [list [deckjob par1a "* a"] [deckjob par1b "* b"] [deckjob par1c "* c"]]
    overhosts [hostfile local ":\n"] {alcorn::jobs::run $dirs 2}
    lmap dir $dirs {list [runs $dir] [alcorn::jobs::finished $dir]}
} -result {{1 1} {1 1} {1 1}}

test parallel-2 {a finished job is not handed to GNU parallel} -body {
    set dir [deckjob par2 "* deck"]
    alcorn::jobs::run [list $dir] 1
    overhosts [hostfile local ":\n"] {alcorn::jobs::run [list $dir] 1}
    runs $dir
} -result 1

test parallel-3 {a failing job under GNU parallel is reported by folder with its output} -body {
    set good [deckjob par3good "* good"]
    set bad [file join $scratch par3bad]
    alcorn::writefile [file join $bad run.sh] "echo 'deck.sp: no such model' >&2\nexit 1\n"
    overhosts [hostfile local ":\n"] {flowerror {alcorn::jobs::run [list $good $bad] 2}}
} -match glob -result "1 of 2 jobs failed:\n[file join $scratch par3bad]: no done file after GNU parallel *deck.sp: no such model"

test parallel-4 {a missing sshlogin file fails by name before any job runs} -body {
    set dir [deckjob par4 "* deck"]
    list [overhosts [file join $scratch absent.hosts] {flowerror {alcorn::jobs::run [list $dir] 1}}] [runs $dir]
} -result [list "[file join $scratch absent.hosts]: no such sshlogin file" 0]

# GNU parallel itself runs an empty file on the local host
test parallel-5 {an sshlogin file of comments and blank lines names no host} -body {
    set dir [deckjob par5 "* deck"]
    set path [hostfile empty "# no host yet\n\n"]
    list [overhosts $path {flowerror {alcorn::jobs::run [list $dir] 1}}] [runs $dir]
} -result [list "[file join $scratch empty.hosts]: names no host" 0]

test parallel-6 {a host that cannot be reached leaves every job failed} -body {
    set dir [deckjob par6 "* deck"]
    list [overhosts [hostfile unreachable "nokit.invalid\n"] {flowerror {alcorn::jobs::run [list $dir] 1}}] [runs $dir]
} -match glob -result "{1 of 1 jobs failed:\n[file join $scratch par6]: no done file after GNU parallel *} 0"

test parallel-7 {GNU parallel missing from PATH is an error, not a local run} -body {
    set dir [deckjob par7 "* deck"]
    set path $::env(PATH)
    set ::env(PATH) [file join $scratch nobin]
    array unset ::auto_execs parallel
    try {
        overhosts [hostfile local ":\n"] {flowerror {alcorn::jobs::run [list $dir] 1}}
    } finally {
        set ::env(PATH) $path
        array unset ::auto_execs parallel
    }
} -match glob -result "GNU parallel is not on PATH, and *local.hosts asks for it"

# One real table, the input capacitance and energy of sg13g2_dfrbp_1 from
# the kit netlist, by each runner in its own folder
test parallel-8 {the passive table through GNU parallel equals the built-in runner's} -body {
    source [file join $casedir char support.tcl]
    set netlist [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set tables {}
    foreach runner {builtin parallel} {
        set ctx [chartest::context [file join $scratch passive-$runner] $netlist {0.0186}]
        set dirs [alcorn::power::passivejobs $ctx]
        if {$runner eq "parallel"} {
            overhosts [hostfile local ":\n"] {alcorn::jobs::run $dirs 2}
        } else {
            alcorn::jobs::run $dirs 2
        }
        lappend tables [alcorn::power::passiveresults $ctx]
    }
    chartest::cleanup
    set clock [dict get [lindex $tables 0] CLK capacitance rise]
    list [llength $dirs] [expr {[lindex $tables 0] eq [lindex $tables 1]}] [dict keys [lindex $tables 0]] \
        [expr {$clock > 0.5e-3 && $clock < 10e-3}]
} -result {14 1 {CLK D RESET_B} 1}

# CLEANUP
foreach name {counting runs deckjob hostfile overhosts} {
    rename $name {}
}
file delete -force $scratch
apply {{keep} {
    foreach name [info globals] {
        if {$name ni $keep} {
            unset ::$name
        }
    }
}} $globals
cleanupTests
