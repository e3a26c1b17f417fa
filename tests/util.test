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

cleanupTests
