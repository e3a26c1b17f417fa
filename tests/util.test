source [file join [file dirname [info script]] helpers.tcl]

test number-1 {plain and suffixed values} -body {
    lmap value {1.5 60.89999f 0.1p 2meg 1e-3} {format %.7g [alcorn::number $value]}
} -result {1.5 6.089999e-14 1e-13 2000000 0.001}

test number-2 {an unknown suffix fails} -body {
    flowerror {alcorn::number 0.1q}
} -result {unknown suffix in '0.1q'}

test number-3 {a unit after the suffix fails} -body {
    flowerror {alcorn::number 1pF}
} -result {unknown suffix in '1pF'}

test number-4 {a garbled value fails} -body {
    flowerror {alcorn::number 1..2p}
} -result {not a number: '1..2p'}

test options-1 {defaults and given values} -body {
    alcorn::options {--halo 2} {cthresh 0.01 halo 1}
} -result {cthresh 0.01 halo 2}

test options-2 {an unknown option fails} -body {
    flowerror {alcorn::options {--hallo 2} {halo 1}}
} -result {unknown option --hallo}

test options-3 {an option without its value fails} -body {
    flowerror {alcorn::options {--halo} {halo 1}}
} -result {option --halo has no value}

# The sign-off runs must simulate with our options.
test spice-1 {the [spice] options of the sample configuration are config/spice.tcl's} -body {
    set text [alcorn::readfile [alcorn::path signoff sample.toml]]
    regexp -line {^options = "([^"]*)"$} $text -> options
    expr {$options eq [dict get [alcorn::config spice] options]}
} -result 1

# USAGE
# Every step called with wrong arguments prints its own usage line and
# exits with 2, with no Tcl stack trace.
set bin [file join [file dirname [file dirname [file normalize [info script]]]] bin alcorn]

test usage-1 {each step without its arguments, or with one too many, prints its usage} -body {
    lmap words {char check extract refine verify constraints paths mapping liberty trial playback inversion {corners a b} {char c d --nokit 1}} {
        set status [catch {exec tclsh $bin {*}$words} output options]
        set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
        list $code [lindex [split $output \n] end] [regexp {while executing} $output]
    }
} -result {{2 {usage: alcorn char CELL CORNER [--jobs N] [--hosts FILE] [--from CORNER] [--refined TABLES|all]} 0} {2 {usage: alcorn check CELL} 0} {2 {usage: alcorn extract CELL [--mode c|rc] [--cthresh FF] [--rthresh OHM] [--halo UM] [--tau SECONDS...]} 0} {2 {usage: alcorn refine CELL CORNER [--tables TABLES] [--jobs N] [--hosts FILE]} 0} {2 {usage: alcorn verify CELL CORNER [--library FILE] [--report FILE] [--jobs N]} 0} {2 {usage: alcorn constraints CELL CORNER [--library FILE] [--report FILE] [--jobs N] [--pairs N] [--bisect first|all] [--tables TABLES]} 0} {2 {usage: alcorn paths CELL CORNER [--block gated|flops] [--library FILE] [--others FILE] [--report FILE]} 0} {2 {usage: alcorn mapping LIBRARY} 0} {2 {usage: alcorn liberty CORNER [--cells CELLS] [--output FILE] [--leave-out TYPES]} 0} {2 {usage: alcorn trial DIR} 0} {2 {usage: alcorn playback CELL CORNER [--tau SECONDS...] [--jobs N] [--report FILE]} 0} {2 {usage: alcorn inversion CELL typ|slow|fast [--arcs ARCS] [--curves ARCS] [--jobs N] [--check REPORT] [--second 0|1]} 0} {2 {usage: alcorn corners [KIT]} 0} {2 {usage: alcorn char CELL CORNER [--jobs N] [--hosts FILE] [--from CORNER] [--refined TABLES|all]} 0}}

test usage-2 {no step, or an unknown one, lists the steps} -body {
    set status [catch {exec tclsh $bin nokit} output options]
    list [lindex [dict get $options -errorcode] end] [lindex [split $output \n] 0]
} -result {2 {usage: alcorn STEP ARGS...}}

# PROGRESS
test progress-1 {a line as each table finishes, with the core-minutes so far} -body {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alcorn-progress-[pid]]
    alcorn::writefile [file join $dir clock s0 cpu.txt] "60 30\n"
    alcorn::writefile [file join $dir setup_rise e0_0 cpu.txt] "12 0\n"
    set ctx [dict create dir $dir cell {name sg13g2_dfrbp_1} corner typ_1p50V_25C]
    set names {clock setup_rise}
    alcorn::char::progress $ctx $names clock
    alcorn::char::progress $ctx $names {} {1 4 0.2}
    alcorn::char::progress $ctx $names setup_rise {4 4 0.8}
    file delete -force $dir
} -output "char sg13g2_dfrbp_1 typ_1p50V_25C: clock done, 1 of 2 tables, 1.7 core-minutes so far, no estimate before the first wave of constraint entries
char sg13g2_dfrbp_1 typ_1p50V_25C: a wave of constraint entries done, 1 of 2 tables, 1.7 core-minutes so far, about 0.6 core-minutes left (1 of 4 constraint entries done)
char sg13g2_dfrbp_1 typ_1p50V_25C: setup_rise done, 2 of 2 tables, 1.7 core-minutes so far, no constraint entries left (4 done)
"

# By hand: 12.5 core-minutes over 5 entries is 2.5 each, times 35 left
test estimate-1 {core-minutes left from the entries done} -body {
    alcorn::char::estimate {5 40 12.5}
} -result ", about 87.5 core-minutes left (5 of 40 constraint entries done)"

test estimate-2 {the last entry but one} -body {
    alcorn::char::estimate {39 40 78.0}
} -result ", about 2.0 core-minutes left (39 of 40 constraint entries done)"

test estimate-3 {more entries done than the tables hold fails} -body {
    flowerror {alcorn::char::estimate {41 40 78.0}}
} -result "estimate: '41 40 78.0' is not {done total core-minutes} with 1 <= done <= total"

test estimate-4 {no entry done is no wave, and fails} -body {
    flowerror {alcorn::char::estimate {0 40 0.0}}
} -result "estimate: '0 40 0.0' is not {done total core-minutes} with 1 <= done <= total"

test estimate-5 {a garbled or short figure fails} -body {
    list [flowerror {alcorn::char::estimate {5 40 1.2.3}}] [flowerror {alcorn::char::estimate {5 40}}]
} -result {{estimate: '5 40 1.2.3' is not {done total core-minutes} with 1 <= done <= total} {estimate: '5 40' is not {done total core-minutes}}}

# FAULTS
# Every planted fault of the sample's configuration still applies to the
# code it is planted in.
test faults-1 {each fault patch applies cleanly} -body {
    set config [alcorn::readfile [alcorn::path signoff sample.toml]]
    set result {}
    foreach {whole path} [regexp -all -inline -line {^patch = "([^"]+)"} $config] {
        set status [catch {exec patch -p1 --dry-run --batch -d $alcorn::root < [alcorn::path $path]} output]
        lappend result [file tail $path] $status
    }
    set result
} -result {hot_corner.patch 0 clock_resistor.patch 0 setup_swap.patch 0 unwritten_clear.patch 0 unasserted_removal.patch 0}

unset bin
cleanupTests

