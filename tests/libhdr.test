source [file join [file dirname [info script]] helpers.tcl]

# The test files share one interpreter, so the globals and procs made here
# are removed at the end.
set libhdr_globals [info globals]

set cases [file join $casedir corners]
set small [file join $cases small.lib]
set fixture [file join [file dirname $casedir] fixtures sg13g2_stdcell_typ_1p50V_25C.lib]

# Headers made in a test go to a private folder, so the work tree stays clean.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-libhdr-[pid]]
file mkdir $scratch

proc scratch {name text} {
    set path [file join $::scratch $name]
    alcorn::writefile $path $text
    return $path
}

# SMALL HEADER
test small-1 {library name and file} -body {
    set header [alcorn::libhdr::read $small]
    list [dict get $header name] [dict get $header line] [expr {[dict get $header file] eq $small}]
} -result {demo_typ_1p00V_25C 3 1}

test small-2 {simple attributes lose their quotes} -body {
    set simple [dict get [alcorn::libhdr::read $small] simple]
    list [dict get $simple delay_model] [dict get $simple comment] [dict get $simple time_unit] [dict get $simple nom_voltage]
} -result {table_lookup {two words, and a comma} 1ns 1.0}

test small-3 {a continued line is one attribute on its first line} -body {
    set header [alcorn::libhdr::read $small]
    list [dict get $header simple default_max_transition] [dict get $header lines default_max_transition]
} -result {1.25 9}

test small-4 {complex attributes keep every occurrence} -body {
    set header [alcorn::libhdr::read $small]
    list [dict get $header complex capacitive_load_unit] \
        [dict get $header groups wire_load small complex fanout_length]
} -result {{{1 ff}} {{1 2.5} {2 5.0}}}

test small-5 {groups by type and name} -body {
    set groups [dict get [alcorn::libhdr::read $small] groups]
    list [dict keys $groups] [dict keys [dict get $groups wire_load]] \
        [dict get $groups operating_conditions demo_typ_1p00V_25C simple]
} -result {{operating_conditions wire_load lu_table_template} small {process 1 voltage 1.0 temperature 25}}

test small-6 {a continuation inside a string is removed} -body {
    set template [dict get [alcorn::libhdr::read $small] groups lu_table_template delay_2x3]
    list [dict get $template complex index_1] [regsub -all { +} [dict get $template complex index_2] { }] \
        [dict get $template line] [dict get $template lines index_2]
} -result {{{{0.1, 0.2}}} {{{0.001, 0.01, 0.1}}} 20 24}

test small-7 {the cells are not part of the header} -body {
    dict exists [alcorn::libhdr::read $small] groups cell
} -result 0

# KIT HEADER
test kit-1 {the fixture reads up to its first cell} -body {
    set header [alcorn::libhdr::read $fixture]
    list [dict get $header name] [dict size [dict get $header groups wire_load]] \
        [dict keys [dict get $header groups lu_table_template]] \
        [dict get $header lines nom_voltage] [dict get $header groups operating_conditions sg13g2_stdcell_typ_1p50V_25C line]
} -result {sg13g2_stdcell_typ_1p50V_25C 12 {CONSTRAINT_4x4 TIMING_DELAY_7x7ds1 mpw_CONSTRAINT_4x4} 48 56}

test kit-2 {every library attribute of the fixture is read} -body {
    set header [alcorn::libhdr::read $fixture]
    set read [lsort [concat [dict keys [dict get $header simple]] [dict keys [dict get $header complex]]]]
    set listed [lsort [regexp -all -inline -line {^  [a-z_]+(?= ?[:(].*;$)} [alcorn::readfile $fixture]]]
    list [llength $read] [expr {$read eq [lmap name $listed {string trim $name}]}]
} -result {39 1}

# FAILURES
test fail-1 {a garbled line names file and line} -body {
    flowerror {alcorn::libhdr::read [file join $cases garbled.lib]}
} -result "[file join $cases garbled.lib]:3: cannot parse '= 1.0;'"

test fail-2 {a stray character names file and line} -body {
    set path [scratch stray.lib "library (demo) {\n  time_unit : \"1ns\";\n  nom_voltage : 1.0 @;\n}"]
    flowerror {alcorn::libhdr::read $path}
} -result "[file join $scratch stray.lib]:3: cannot parse '@;'"

test fail-3 {a missing semicolon names the line of its statement} -body {
    flowerror {alcorn::libhdr::read [file join $cases semicolon.lib]}
} -result "[file join $cases semicolon.lib]:2: expected ';', found 'nom_voltage'"

test fail-4 {an open comment names the line where it starts} -body {
    flowerror {alcorn::libhdr::read [file join $cases comment.lib]}
} -result "[file join $cases comment.lib]:3: comment is not closed"

test fail-5 {an open string names the line where it starts} -body {
    flowerror {alcorn::libhdr::read [file join $cases string.lib]}
} -result "[file join $cases string.lib]:3: string is not closed"

test fail-6 {an open group names the group and its line} -body {
    flowerror {alcorn::libhdr::read [file join $cases unclosed.lib]}
} -result "[file join $cases unclosed.lib]:3: operating_conditions (demo_typ_1p00V_25C) is not closed"

test fail-7 {an attribute given twice} -body {
    flowerror {alcorn::libhdr::read [file join $cases twice.lib]}
} -result "[file join $cases twice.lib]:4: nom_voltage is given twice"

test fail-8 {no library group} -body {
    flowerror {alcorn::libhdr::read [file join $cases nolibrary.lib]}
} -result "[file join $cases nolibrary.lib]:2: expected a library group, found 'time_unit'"

test fail-9 {a missing file} -body {
    flowerror {alcorn::libhdr::read [file join $cases absent.lib]}
} -result "[file join $cases absent.lib]: cannot be read"

test fail-10 {a truncated header ends inside the library} -body {
    set path [scratch truncated.lib "library (demo) \{\n  time_unit : \"1ns\";\n"]
    flowerror {alcorn::libhdr::read $path}
} -result "[file join $scratch truncated.lib]:1: library (demo) is not closed"

test fail-11 {an empty file} -body {
    set path [scratch empty.lib ""]
    flowerror {alcorn::libhdr::read $path}
} -result "[file join $scratch empty.lib]:1: expected a library group, found 'end of file'"

test fail-12 {a library without a name} -body {
    set path [scratch noname.lib "library () {\n}"]
    flowerror {alcorn::libhdr::read $path}
} -result "[file join $scratch noname.lib]:1: the library group takes one name"

test fail-13 {text after the library group} -body {
    set path [scratch after.lib "library (demo) {\n}\nlibrary (again) {\n}"]
    flowerror {alcorn::libhdr::read $path}
} -result "[file join $scratch after.lib]:3: text after the end of the library group"

test fail-14 {a group given twice} -body {
    set path [scratch group.lib "library (demo) {\n  wire_load (a) {\n  }\n  wire_load (a) {\n  }\n}"]
    flowerror {alcorn::libhdr::read $path}
} -result "[file join $scratch group.lib]:4: wire_load (a) is given twice"

file delete -force $scratch
foreach name [info globals] {
    if {$name ni $libhdr_globals && $name ne "libhdr_globals"} {
        unset $name
    }
}
unset libhdr_globals
rename scratch {}
cleanupTests
