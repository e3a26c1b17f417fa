package require struct::set

namespace eval alcorn::corners {
    variable supported ihp-sg13g2
    variable prefix sg13g2_stdcell_
    variable sections {typ mos_tt slow mos_ss fast mos_ff}
    variable families {1.20 {1.08 1.20 1.32} 1.50 {1.35 1.50 1.65}}  ;# V, nominal and its supplies
    variable temperatures {-40 25 125}                                ;# C

    # The absent corners that the release characterises first
    variable first {
        slow_1p08V_m40C slow_1p35V_m40C fast_1p32V_125C fast_1p65V_125C
        typ_1p20V_m40C typ_1p20V_125C typ_1p50V_m40C typ_1p50V_125C
    }

    variable units {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit}
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable templates {lu_table_template power_lut_template}
}

# GRID
proc alcorn::corners::name {process vdd temp} {
    set supply [string map {. p} [format %.2f $vdd]]
    set temperature [string map {- m} [format %d $temp]]
    return ${process}_${supply}V_${temperature}C
}

proc alcorn::corners::grid {} {
    variable sections
    variable families
    variable temperatures
    set names {}
    foreach process [dict keys $sections] {
        foreach vdd [concat {*}[dict values $families]] {
            foreach temp $temperatures {
                lappend names [name $process $vdd $temp]
            }
        }
    }
    return $names
}

# Returns {process vdd temp} of a corner name on the grid. The name must be
# spelt exactly as name would spell it, so 1p2V or 025C are refused.
proc alcorn::corners::parse {corner} {
    variable sections
    variable families
    variable temperatures
    if {![regexp {^([a-z]+)_([0-9]+)p([0-9]+)V_(m?)([0-9]+)C$} $corner -> process volts hundredths minus degrees]} {
        alcorn::fail "$corner is not a corner name (PROCESS_VpVV_\[m\]TC)"
    }
    if {$corner ni [grid]} {
        set supplies [concat {*}[dict values $families]]
        alcorn::fail "$corner is not on the corner grid ([join [dict keys $sections] {, }] at [join $supplies {, }] V and [join $temperatures {, }] C)"
    }
    set vdd $volts.$hundredths
    set temp [expr {$minus eq "m" ? -$degrees : $degrees}]
    return [list $process $vdd $temp]
}

proc alcorn::corners::family {vdd} {
    variable families
    dict for {nominal supplies} $families {
        if {[format %.2f $vdd] in $supplies} {
            return $nominal
        }
    }
    alcorn::fail "$vdd V is in no supply family"
}

proc alcorn::corners::order {names} {
    set grid [grid]
    return [lsort -command [list apply {{grid a b} {
        expr {[lsearch -exact $grid $a] - [lsearch -exact $grid $b]}
    }} $grid] $names]
}

# KIT
# An empty kit stands for the supported one.
proc alcorn::corners::directory {{kit ""}} {
    variable supported
    if {$kit ne "" && $kit ne $supported} {
        alcorn::fail "kit $kit is not supported, only $supported"
    }
    return [alcorn::pdk libs.ref sg13g2_stdcell lib]
}

# Returns corner -> path of every shipped library in a directory, in grid
# order. Every file must be a corner on the grid, and each process must ship
# at most one library per supply family, because that library lends its
# header to the family's absent corners.
proc alcorn::corners::libraries {directory} {
    variable prefix
    set paths [glob -nocomplain -directory $directory *.lib]
    if {[llength $paths] == 0} {
        alcorn::fail "$directory: no Liberty files"
    }

    set libraries {}
    set lenders {}
    foreach path [lsort $paths] {
        set library [file rootname [file tail $path]]
        if {![string match $prefix* $library]} {
            alcorn::fail "$path: file name does not start with $prefix"
        }
        set corner [string range $library [string length $prefix] end]
        if {[catch {parse $corner} message]} {
            alcorn::fail "$path: $message"
        }
        lassign $message process vdd
        set key [list $process [family $vdd]]
        if {[dict exists $lenders $key]} {
            alcorn::fail "$path: [dict get $lenders $key] is already the $process library of the [lindex $key 1] V family"
        }
        dict set lenders $key $path
        dict set libraries $corner $path
    }

    set sorted {}
    foreach corner [order [dict keys $libraries]] {
        dict set sorted $corner [dict get $libraries $corner]
    }
    return $sorted
}

proc alcorn::corners::shipped {{kit ""}} {
    return [dict keys [libraries [directory $kit]]]
}

proc alcorn::corners::absent {{kit ""}} {
    set shipped [shipped $kit]
    return [order [struct::set difference [grid] $shipped]]
}

proc alcorn::corners::release {{kit ""}} {
    variable first
    set absent [absent $kit]
    foreach corner $first {
        if {$corner ni $absent} {
            alcorn::fail "release corner $corner is shipped by the kit"
        }
    }
    return [list {*}[shipped $kit] {*}$first]
}

# HEADER CHECK
# Reads one shipped header and returns its checked values: library, corner,
# process, vdd, temp, nom_process, nom_voltage, nom_temperature, every unit,
# the eight thresholds, slew_derate_from_library, default_max_transition and
# templates (name -> type, variables, indices).
proc alcorn::corners::header {path} {
    variable prefix
    variable units
    variable thresholds
    set header [alcorn::libhdr::read $path]
    set library [dict get $header name]
    set where "$path:[dict get $header line]"

    # Library name
    if {![string match $prefix* $library]} {
        alcorn::fail "$where: library $library does not start with $prefix"
    }
    if {$library ne [file rootname [file tail $path]]} {
        alcorn::fail "$where: library $library does not match the file name"
    }
    set corner [string range $library [string length $prefix] end]
    if {[catch {parse $corner} point]} {
        alcorn::fail "$where: $point"
    }
    lassign $point process vdd temp
    set values [dict create library $library corner $corner process $process vdd $vdd temp $temp]

    # Presence
    set simple [dict get $header simple]
    foreach attribute [concat nom_process nom_voltage nom_temperature $units $thresholds \
            slew_derate_from_library default_max_transition] {
        if {![dict exists $simple $attribute]} {
            alcorn::fail "$path: header lacks $attribute"
        }
    }
    if {![dict exists $header complex capacitive_load_unit]} {
        alcorn::fail "$path: header lacks capacitive_load_unit"
    }

    # Units
    foreach attribute [lsort [dict keys $simple *_unit]] {
        set value [dict get $simple $attribute]
        if {![regexp {^[0-9]+(\.[0-9]*)?[A-Za-z]+$} $value]} {
            alcorn::fail "$path:[Line $header $attribute]: $attribute '$value' is not a unit"
        }
        dict set values $attribute $value
    }
    set load [dict get $header complex capacitive_load_unit]
    lassign [lindex $load 0] scale unit
    if {[llength $load] != 1 || [llength [lindex $load 0]] != 2
            || ![string is double -strict $scale] || [string tolower $unit] ni {ff pf}} {
        alcorn::fail "$path:[Line $header capacitive_load_unit]: capacitive_load_unit ([join [lindex $load 0] ,]) is not a capacitance unit"
    }
    dict set values capacitive_load_unit [lindex $load 0]

    # Nominal point
    foreach attribute {nom_process nom_voltage nom_temperature} {
        dict set values $attribute [Number $header $attribute]
    }

    # Thresholds and derate
    foreach attribute $thresholds {
        set value [Number $header $attribute]
        if {$value <= 0 || $value >= 100} {
            alcorn::fail "$path:[Line $header $attribute]: $attribute $value is not between 0 and 100"
        }
        dict set values $attribute $value
    }
    foreach edge {rise fall} {
        set lower [dict get $values slew_lower_threshold_pct_$edge]
        set upper [dict get $values slew_upper_threshold_pct_$edge]
        if {$lower >= $upper} {
            alcorn::fail "$path:[Line $header slew_upper_threshold_pct_$edge]: slew_upper_threshold_pct_$edge $upper is not above slew_lower_threshold_pct_$edge $lower"
        }
    }
    set derate [Number $header slew_derate_from_library]
    if {$derate <= 0 || $derate > 1} {
        alcorn::fail "$path:[Line $header slew_derate_from_library]: slew_derate_from_library $derate is not in (0, 1\]"
    }
    dict set values slew_derate_from_library $derate
    set transition [Number $header default_max_transition]
    if {$transition <= 0} {
        alcorn::fail "$path:[Line $header default_max_transition]: default_max_transition $transition is not positive"
    }
    dict set values default_max_transition $transition

    # Operating conditions
    set conditions [Conditions $header]
    foreach {nominal attribute} {nom_process process nom_voltage voltage nom_temperature temperature} {
        set own [Number $conditions $attribute $path]
        if {[dict get $values $nominal] != $own} {
            alcorn::fail "$path:[Line $header $nominal]: $nominal [dict get $values $nominal] disagrees with $attribute $own of operating_conditions ([dict get $conditions name])"
        }
    }
    foreach {nominal own unit} [list nom_voltage $vdd V nom_temperature $temp C] {
        if {[dict get $values $nominal] != $own} {
            alcorn::fail "$path:[Line $header $nominal]: $nominal [dict get $values $nominal] disagrees with $own $unit in the library name $library"
        }
    }

    dict set values templates [Templates $header]
    return $values
}

proc alcorn::corners::Conditions {header} {
    set path [dict get $header file]
    if {![dict exists $header groups operating_conditions]} {
        alcorn::fail "$path: header lacks operating_conditions"
    }
    set groups [dict get $header groups operating_conditions]
    if {[dict size $groups] != 1} {
        alcorn::fail "$path: header has [dict size $groups] operating_conditions groups ([join [dict keys $groups] {, }]), expected one"
    }
    set conditions [lindex [dict values $groups] 0]
    set name [dict get $conditions name]
    if {[dict exists $header simple default_operating_conditions]} {
        set default [dict get $header simple default_operating_conditions]
        if {$default ne $name} {
            alcorn::fail "$path:[Line $header default_operating_conditions]: default_operating_conditions $default names no operating_conditions group (found $name)"
        }
    }
    foreach attribute {process voltage temperature} {
        if {![dict exists $conditions simple $attribute]} {
            alcorn::fail "$path:[dict get $conditions line]: operating_conditions ($name) lacks $attribute"
        }
    }
    return $conditions
}

# Returns name -> {type variables indices} for every table template. Each
# variable_N needs its index_N, numbered from 1 without a gap, and an index
# must rise strictly because the tables are interpolated along it.
proc alcorn::corners::Templates {header} {
    variable templates
    set path [dict get $header file]
    set result {}
    foreach type $templates {
        if {![dict exists $header groups $type]} {
            alcorn::fail "$path: header lacks $type"
        }
        dict for {name group} [dict get $header groups $type] {
            set where "$path:[dict get $group line]: $type ($name)"
            set count 0
            foreach attribute [dict keys [dict get $group simple] variable_*] {
                incr count
            }
            if {$count == 0} {
                alcorn::fail "$where lacks variable_1"
            }
            set variables {}
            set indices {}
            for {set n 1} {$n <= $count} {incr n} {
                if {![dict exists $group simple variable_$n]} {
                    alcorn::fail "$where lacks variable_$n"
                }
                if {![dict exists $group complex index_$n]} {
                    alcorn::fail "$where lacks index_$n"
                }
                lappend variables [dict get $group simple variable_$n]
                lappend indices [Index $group index_$n $path]
            }
            foreach attribute [dict keys [dict get $group complex] index_*] {
                if {![regexp {^index_([0-9]+)$} $attribute -> n] || $n < 1 || $n > $count} {
                    alcorn::fail "$path:[Line $group $attribute]: $type ($name) has $attribute without variable_[string range $attribute 6 end]"
                }
            }
            dict set result $name [dict create type $type variables $variables indices $indices]
        }
    }
    return $result
}

proc alcorn::corners::Index {group attribute path} {
    set where "$path:[Line $group $attribute]"
    set occurrences [dict get $group complex $attribute]
    if {[llength $occurrences] != 1} {
        alcorn::fail "$where: $attribute is given [llength $occurrences] times"
    }
    set values {}
    foreach text [split [join [lindex $occurrences 0] ,] ,] {
        set text [string trim $text]
        if {![string is double -strict $text]} {
            alcorn::fail "$where: $attribute holds '$text', not a number"
        }
        if {[llength $values] > 0 && $text <= [lindex $values end]} {
            alcorn::fail "$where: $attribute does not rise at $text (after [lindex $values end])"
        }
        lappend values $text
    }
    return $values
}

proc alcorn::corners::Number {group attribute {path ""}} {
    if {$path eq ""} {
        set path [dict get $group file]
    }
    set value [dict get $group simple $attribute]
    if {![string is double -strict $value]} {
        alcorn::fail "$path:[Line $group $attribute]: $attribute '$value' is not a number"
    }
    return $value
}

proc alcorn::corners::Line {group attribute} {
    return [dict get $group lines $attribute]
}

# CORNER SPEC
proc alcorn::corners::spec {corner {kit ""}} {
    variable sections
    set directory [directory $kit]
    lassign [parse $corner] process vdd temp
    set libraries [libraries $directory]

    set family [family $vdd]
    set source ""
    dict for {shipped path} $libraries {
        lassign [parse $shipped] lender supply
        if {$lender eq $process && [family $supply] eq $family} {
            set source $path
        }
    }
    if {$source eq ""} {
        alcorn::fail "$corner: the kit ships no $process library of the $family V family"
    }
    set header [header $source]

    set spec [dict create name $corner process $process section [dict get $sections $process] \
            vdd $vdd temp $temp shipped [dict exists $libraries $corner] source $source]
    dict for {attribute value} $header {
        if {$attribute ni {library corner process vdd temp}} {
            dict set spec $attribute $value
        }
    }

    if {![dict get $spec shipped]} {
        dict set spec nom_voltage $vdd
        dict set spec nom_temperature $temp
    }
    return $spec
}

# MODELS
proc alcorn::corners::models {{kit ""}} {
    directory $kit
    return [alcorn::pdk libs.tech ngspice models cornerMOSlv.lib]
}

proc alcorn::corners::CheckSections {path} {
    variable sections
    set found [lmap {-> name} [regexp -all -inline -line -nocase {^\s*\.lib\s+(\S+)} [alcorn::readfile $path]] {
        string tolower $name
    }]
    foreach section [dict values $sections] {
        if {$section ni $found} {
            alcorn::fail "$path: no section $section"
        }
    }
}

# REPORT
proc alcorn::corners::write {kit report build} {
    set libraries [libraries [directory $kit]]
    set headers {}
    dict for {corner path} $libraries {
        dict set headers $corner [header $path]
    }
    CheckSections [models $kit]

    set release [release $kit]
    set specs {}
    foreach corner $release {
        dict set specs $corner [spec $corner $kit]
    }
    alcorn::writefile $build $specs\n
    alcorn::writefile $report [Report $headers [absent $kit] $release]
    return [list [dict size $libraries] [llength [absent $kit]] [llength $release]]
}

proc alcorn::corners::Report {headers absent release} {
    variable sections
    variable families
    variable temperatures

    set text "# Corners\n\n"
    append text "Generated by `bin/alcorn corners` from the Liberty headers of the PDK. It is not edited by hand.\n\n"

    set supplies [lmap {nominal members} $families {
        format "the %s V family (%s V)" $nominal [join $members ", "]
    }]
    set grid [llength [grid]]
    append text "A corner is a process, a supply and a temperature. The process is read from the library name and selects a section of cornerMOSlv.lib (" \
        [join [lmap {process section} $sections {format "%s is %s" $process $section}] ", "] \
        "). The supplies are [join $supplies { and }], and the temperatures are [join $temperatures {, }] C, which gives $grid points.\n\n"
    append text "We read the header of every shipped library up to its first cell. The step stops when an attribute that the flow needs is missing, " \
        "or when nom_process, nom_voltage and nom_temperature disagree with the operating conditions or with the library name. " \
        "It also stops on a threshold outside 0 to 100 %, a slew band whose upper threshold is not above the lower one, " \
        "a derate outside (0, 1\] and a template index that does not rise.\n\n"
    append text "A corner that the kit does not ship takes its units, thresholds, derate, default_max_transition, nom_process and table templates " \
        "from the shipped library of the same process and supply family, and its own supply and temperature as nom_voltage and nom_temperature. " \
        "No value is typed in by hand.\n\n"

    append text "## Shipped corners\n\n"
    append text "| library | section | VDD (V) | T (C) | delay (%) | slew (%) | derate | time | capacitance | default_max_transition |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {corner header} $headers {
        set delay [lsort -unique -real [lmap attribute {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
            dict get $header $attribute
        }]]
        set slew {}
        foreach edge {rise fall} {
            lappend slew "[dict get $header slew_lower_threshold_pct_$edge] to [dict get $header slew_upper_threshold_pct_$edge]"
        }
        set slew [lsort -unique $slew]
        append text "| [dict get $header library] | [dict get $sections [dict get $header process]]" \
            " | [dict get $header vdd] | [dict get $header temp]" \
            " | [join $delay {, }] | [join $slew {, }] | [dict get $header slew_derate_from_library]" \
            " | [dict get $header time_unit] | [join [dict get $header capacitive_load_unit] {}]" \
            " | [dict get $header default_max_transition] |\n"
    }

    set count [llength $absent]
    set marked [llength [struct::set intersect $absent $release]]
    append text "\n## Absent corners\n\n"
    append text "$count points of the grid have no shipped library. The release characterises the $marked marked ones first. " \
        "The spec of every release corner, shipped or not, is written to build/corners/corners.tcl.\n\n"
    append text "| corner | section | VDD (V) | T (C) | header from | release |\n"
    append text "|---|---|---|---|---|---|\n"
    foreach corner $absent {
        lassign [parse $corner] process vdd temp
        set lender ""
        dict for {shipped header} $headers {
            if {[dict get $header process] eq $process && [family [dict get $header vdd]] eq [family $vdd]} {
                set lender [dict get $header library]
            }
        }
        set mark [expr {$corner in $release ? "yes" : ""}]
        append text "| $corner | [dict get $sections $process] | $vdd | $temp | $lender | $mark |\n"
    }
    return $text
}

# Returns the dict that the corner step wrote, corner -> spec.
proc alcorn::corners::load {{path ""}} {
    if {$path eq ""} {
        set path [alcorn::path build corners corners.tcl]
    }
    if {![file exists $path]} {
        alcorn::fail "$path: not found, run 'bin/alcorn corners' first"
    }
    set specs [alcorn::readfile $path]
    if {[catch {dict size $specs}]} {
        alcorn::fail "$path: not a dict of corner specs"
    }
    return $specs
}

proc alcorn::cmd::corners {{kit ""}} {
    set report [alcorn::path reports corners.md]
    lassign [alcorn::corners::write $kit $report [alcorn::path build corners corners.tcl]] shipped absent release
    puts "corners: $shipped shipped, $absent absent, $release in the release, written to $report"
}
