source [file join [file dirname [info script]] helpers.tcl]

# The test files share one interpreter, so the globals and procs made here
# are removed at the end.
set corners_globals [info globals]

set fixture [file join [file dirname $casedir] fixtures sg13g2_stdcell_typ_1p50V_25C.lib]
set original [alcorn::readfile $fixture]
set kitlib [alcorn::pdk libs.ref sg13g2_stdcell lib]

# Files made in a test go to a private folder, so the work tree stays clean.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcorn-corners-[pid]]
file mkdir $scratch

# Writes the fixture header under its own file name after line edits, each a
# pattern and its replacement. An edit that matches nothing is a broken test,
# not a passing one.
proc variant {edits {name sg13g2_stdcell_typ_1p50V_25C.lib}} {
    set text $::original
    foreach {pattern replacement} $edits {
        if {[regsub -all -line $pattern $text $replacement text] == 0} {
            error "edit '$pattern' matches nothing"
        }
    }
    set path [file join $::scratch variant $name]
    file delete -force [file dirname $path]
    alcorn::writefile $path $text
    return $path
}

proc drop {attribute} {
    return [list "^\[ \t\]*$attribute\[ \t\]*\[:(\].*$" ""]
}

# GRID
test grid-1 {three processes, six supplies, three temperatures} -body {
    set grid [alcorn::corners::grid]
    list [llength $grid] [llength [lsort -unique $grid]] [lindex $grid 0] [lindex $grid end]
} -result {54 54 typ_1p08V_m40C fast_1p65V_125C}

test grid-2 {names of negative and positive temperatures} -body {
    list [alcorn::corners::name slow 1.08 -40] [alcorn::corners::name fast 1.5 125] [alcorn::corners::parse typ_1p20V_m40C]
} -result {slow_1p08V_m40C fast_1p50V_125C {typ 1.20 -40}}

test grid-3 {shipped corners in grid order} -body {
    alcorn::corners::shipped
} -result {typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C}

test grid-4 {48 absent corners, none shipped} -body {
    set absent [alcorn::corners::absent]
    list [llength $absent] [llength [lsort -unique $absent]] \
        [llength [lmap corner [alcorn::corners::shipped] {expr {$corner in $absent ? $corner : [continue]}}]]
} -result {48 48 0}

test grid-5 {the release is the shipped six and the first eight} -body {
    alcorn::corners::release
} -result {typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C slow_1p08V_m40C slow_1p35V_m40C fast_1p32V_125C fast_1p65V_125C typ_1p20V_m40C typ_1p20V_125C typ_1p50V_m40C typ_1p50V_125C}

test grid-6 {a supply off the grid} -body {
    flowerror {alcorn::corners::spec typ_1p80V_25C}
} -match glob -result {typ_1p80V_25C is not on the corner grid (*}

test grid-7 {a temperature off the grid} -body {
    flowerror {alcorn::corners::spec typ_1p20V_85C}
} -match glob -result {typ_1p20V_85C is not on the corner grid (*}

test grid-8 {an unknown process} -body {
    flowerror {alcorn::corners::spec hot_1p20V_25C}
} -match glob -result {hot_1p20V_25C is not on the corner grid (*}

test grid-9 {a supply spelt without its second digit} -body {
    flowerror {alcorn::corners::spec typ_1p2V_25C}
} -match glob -result {typ_1p2V_25C is not on the corner grid (*}

test grid-10 {a name of another form} -body {
    flowerror {alcorn::corners::spec typ_1.20V_25C}
} -result {typ_1.20V_25C is not a corner name (PROCESS_VpVV_[m]TC)}

test grid-11 {another kit} -body {
    list [flowerror {alcorn::corners::spec typ_1p20V_25C nokit}] [flowerror {alcorn::corners::shipped nokit}]
} -result {{kit nokit is not supported, only ihp-sg13g2} {kit nokit is not supported, only ihp-sg13g2}}

# SPEC
test spec-1 {keys of a spec} -body {
    dict keys [alcorn::corners::spec typ_1p50V_125C]
} -result {name process section vdd temp shipped source current_unit leakage_power_unit pulling_resistance_unit time_unit voltage_unit capacitive_load_unit nom_process nom_voltage nom_temperature input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library default_max_transition templates}

test spec-2 {an absent corner of the 1.5 V family takes its header from typ_1p50V_25C} -body {
    set spec [alcorn::corners::spec typ_1p50V_125C]
    list [dict get $spec process] [dict get $spec section] [dict get $spec vdd] [dict get $spec temp] \
        [dict get $spec shipped] [file tail [dict get $spec source]] \
        [dict get $spec nom_voltage] [dict get $spec nom_temperature]
} -result {typ mos_tt 1.50 125 0 sg13g2_stdcell_typ_1p50V_25C.lib 1.50 125}

test spec-3 {an absent corner of the 1.2 V family takes its header from slow_1p08V_125C} -body {
    set spec [alcorn::corners::spec slow_1p08V_m40C]
    list [dict get $spec section] [dict get $spec shipped] [file tail [dict get $spec source]] \
        [dict get $spec nom_voltage] [dict get $spec nom_temperature]
} -result {mos_ss 0 sg13g2_stdcell_slow_1p08V_125C.lib 1.08 -40}

test spec-4 {an absent supply takes the header of its family} -body {
    lmap corner {fast_1p35V_25C fast_1p20V_125C} {
        file tail [dict get [alcorn::corners::spec $corner] source]
    }
} -result {sg13g2_stdcell_fast_1p65V_m40C.lib sg13g2_stdcell_fast_1p32V_m40C.lib}

test spec-5 {a shipped corner keeps its own header} -body {
    set spec [alcorn::corners::spec fast_1p32V_m40C]
    list [dict get $spec shipped] [file tail [dict get $spec source]] [dict get $spec section] \
        [expr {[dict get $spec nom_voltage] == 1.32}] [expr {[dict get $spec nom_temperature] == -40}]
} -result {1 sg13g2_stdcell_fast_1p32V_m40C.lib mos_ff 1 1}

test spec-6 {values agree with the raw text of the kit file} -body {
    set raw [alcorn::readfile [file join $kitlib sg13g2_stdcell_typ_1p50V_25C.lib]]
    regexp {default_max_transition\s*:\s*([0-9.eE+-]+)} $raw -> transition
    regexp {lu_table_template\s*\(CONSTRAINT_4x4\)\s*\{[^\}]*?index_1\s*\("\s*([0-9.eE+-]+)} $raw -> first
    regexp {nom_voltage\s*:\s*([0-9.]+)} $raw -> voltage
    set spec [alcorn::corners::spec typ_1p50V_25C]
    list [expr {[dict get $spec default_max_transition] == $transition}] \
        [expr {[lindex [dict get $spec templates CONSTRAINT_4x4 indices] 0 0] == $first}] \
        [expr {[dict get $spec nom_voltage] == $voltage}]
} -result {1 1 1}

test spec-7 {templates carry type, variables and indices} -body {
    set templates [dict get [alcorn::corners::spec typ_1p20V_125C] templates]
    lmap name [lsort [dict keys $templates]] {
        set template [dict get $templates $name]
        list $name [dict get $template type] [llength [dict get $template variables]] \
            [lmap index [dict get $template indices] {llength $index}]
    }
} -result {{CONSTRAINT_4x4 lu_table_template 2 {4 4}} {POWER_7x7ds1 power_lut_template 2 {7 7}} {TIMING_DELAY_7x7ds1 lu_table_template 2 {7 7}} {mpw_CONSTRAINT_4x4 lu_table_template 1 4} {passive_POWER_7x1ds1 power_lut_template 1 7}}

test spec-8 {units of a spec} -body {
    set spec [alcorn::corners::spec typ_1p50V_m40C]
    lmap attribute {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit capacitive_load_unit} {
        dict get $spec $attribute
    }
} -result {1ns 1V 1uA 1pW 1kohm {1 pf}}

# HEADER CHECK
test header-1 {the fixture passes} -body {
    set header [alcorn::corners::header [variant {}]]
    list [dict get $header corner] [dict get $header nom_voltage] [dict get $header default_max_transition]
} -result {typ_1p50V_25C 1.5 2.5074}

set required {
    nom_process nom_voltage nom_temperature
    time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit capacitive_load_unit
    input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library default_max_transition
}
foreach attribute $required {
    test missing-$attribute "a header without $attribute fails" -body {
        set path [variant [drop $attribute]]
        expr {[flowerror {alcorn::corners::header $path}] eq "$path: header lacks $attribute"}
    } -result 1
}

foreach attribute {process voltage temperature} {
    test missing-conditions-$attribute "operating conditions without $attribute" -body {
        set path [variant [drop $attribute]]
        flowerror {alcorn::corners::header $path}
    } -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:56: operating_conditions (sg13g2_stdcell_typ_1p50V_25C) lacks $attribute"
}

test missing-conditions {a header without operating conditions} -body {
    set path [variant {{^  operating_conditions .*\n.*\n.*\n.*\n  \}$} {}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]: header lacks operating_conditions"

test missing-power-template {a header without power_lut_template} -body {
    set path [variant {{^  power_lut_template (.|\n)*?\n  \}$} {}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]: header lacks power_lut_template"

test missing-table-template {a header without lu_table_template} -body {
    set path [variant {{^  lu_table_template (.|\n)*?\n  \}$} {}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]: header lacks lu_table_template"

test missing-index {a template without index_2} -body {
    set path [variant {{(CONSTRAINT_4x4\) \{(\n[^\n]*){3})\n[^\n]*index_2[^\n]*} {\1}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:185: lu_table_template (CONSTRAINT_4x4) lacks index_2"

test missing-variable {a template without variable_1} -body {
    set path [variant {{(mpw_CONSTRAINT_4x4\) \{)\n[^\n]*variable_1[^\n]*} {\1}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:203: lu_table_template (mpw_CONSTRAINT_4x4) lacks variable_1"

test extra-index {an index without its variable} -body {
    set path [variant {{(mpw_CONSTRAINT_4x4\) \{(\n[^\n]*){2})} {\1
    index_2 ("1, 2");}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:206: lu_table_template (mpw_CONSTRAINT_4x4) has index_2 without variable_2"

test missing-file {a header that cannot be read} -body {
    flowerror {alcorn::corners::header [file join $scratch nothing sg13g2_stdcell_typ_1p50V_25C.lib]}
} -result "[file join $scratch nothing sg13g2_stdcell_typ_1p50V_25C.lib]: cannot be read"

test garbled {a garbled line of a header names its line} -body {
    set path [variant {{^  nom_voltage : 1.5;$} {  nom_voltage : 1.5 V;}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:48: expected ';', found 'V'"

# AGREEMENT
test agree-1 {nom_voltage above the operating voltage} -body {
    set path [variant {{^  nom_voltage : 1.5;$} {  nom_voltage : 1.51;}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:48: nom_voltage 1.51 disagrees with voltage 1.5 of operating_conditions (sg13g2_stdcell_typ_1p50V_25C)"

test agree-2 {operating voltage above nom_voltage} -body {
    set path [variant {{^    voltage : 1.5;$} {    voltage : 1.51;}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:48: nom_voltage 1.5 disagrees with voltage 1.51 of operating_conditions (sg13g2_stdcell_typ_1p50V_25C)"

test agree-3 {the same voltage spelt two ways agrees} -body {
    set path [variant {{^    voltage : 1.5;$} {    voltage : 1.50;}}]
    dict get [alcorn::corners::header $path] nom_voltage
} -result 1.5

test agree-4 {nom_temperature against the operating temperature} -body {
    set path [variant {{^    temperature : 25;$} {    temperature : 26;}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:47: nom_temperature 25 disagrees with temperature 26 of operating_conditions (sg13g2_stdcell_typ_1p50V_25C)"

test agree-5 {nom_process against the operating process} -body {
    set path [variant {{^    process : 1;$} {    process : 1.1;}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:46: nom_process 1 disagrees with process 1.1 of operating_conditions (sg13g2_stdcell_typ_1p50V_25C)"

test agree-6 {a supply that disagrees with the library name} -body {
    set path [variant {{^  nom_voltage : 1.5;$} {  nom_voltage : 1.2;} {^    voltage : 1.5;$} {    voltage : 1.2;}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:48: nom_voltage 1.2 disagrees with 1.50 V in the library name sg13g2_stdcell_typ_1p50V_25C"

test agree-7 {a temperature that disagrees with the library name} -body {
    set path [variant {{^  nom_temperature : 25;$} {  nom_temperature : 125;} {^    temperature : 25;$} {    temperature : 125;}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:47: nom_temperature 125 disagrees with 25 C in the library name sg13g2_stdcell_typ_1p50V_25C"

test agree-8 {a library name that is not the file name} -body {
    set path [variant {} sg13g2_stdcell_typ_1p20V_25C.lib]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p20V_25C.lib]:19: library sg13g2_stdcell_typ_1p50V_25C does not match the file name"

test agree-9 {a library name off the grid} -body {
    set path [variant {{sg13g2_stdcell_typ_1p50V_25C} {sg13g2_stdcell_typ_1p80V_25C}} sg13g2_stdcell_typ_1p80V_25C.lib]
    flowerror {alcorn::corners::header $path}
} -match glob -result "[file join $scratch variant sg13g2_stdcell_typ_1p80V_25C.lib]:19: typ_1p80V_25C is not on the corner grid (*"

test agree-10 {two operating conditions} -body {
    set path [variant [list {^(  operating_conditions .*)$} "  operating_conditions (spare) \{\n  \}\n\\1"]]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]: header has 2 operating_conditions groups (spare, sg13g2_stdcell_typ_1p50V_25C), expected one"

test agree-11 {default_operating_conditions names another group} -body {
    set path [variant {{^  default_operating_conditions : .*$} {  default_operating_conditions : spare;}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:183: default_operating_conditions spare names no operating_conditions group (found sg13g2_stdcell_typ_1p50V_25C)"

# LIMITS
proc set-value {attribute value} {
    return [list "^(\[ \t\]*$attribute\[ \t\]*:).*$" "\\1 $value;"]
}

test limit-1 {a threshold of 100 %} -body {
    set path [variant [set-value output_threshold_pct_rise 100]]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:50: output_threshold_pct_rise 100 is not between 0 and 100"

test limit-2 {a threshold of 0 %} -body {
    set path [variant [set-value input_threshold_pct_fall 0]]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:44: input_threshold_pct_fall 0 is not between 0 and 100"

test limit-3 {slew thresholds that meet} -body {
    set path [variant [set-value slew_lower_threshold_pct_fall 80]]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:54: slew_upper_threshold_pct_fall 80 is not above slew_lower_threshold_pct_fall 80"

test limit-4 {slew thresholds in reverse} -body {
    set path [variant [set-value slew_upper_threshold_pct_rise 10]]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:55: slew_upper_threshold_pct_rise 10 is not above slew_lower_threshold_pct_rise 20"

test limit-5 {a derate just above 1} -body {
    set path [variant [set-value slew_derate_from_library 1.01]]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:51: slew_derate_from_library 1.01 is not in (0, 1\]"

test limit-6 {a derate of 0} -body {
    set path [variant [set-value slew_derate_from_library 0]]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:51: slew_derate_from_library 0 is not in (0, 1\]"

test limit-7 {a default_max_transition of 0} -body {
    set path [variant [set-value default_max_transition 0]]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:37: default_max_transition 0 is not positive"

test limit-8 {a value that is not a number} -body {
    set path [variant [set-value nom_temperature room]]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:47: nom_temperature 'room' is not a number"

test limit-9 {an index that repeats a value} -body {
    set path [variant {{index_1 \("0.0186, 0.51636,} {index_1 ("0.0186, 0.0186,}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:188: index_1 does not rise at 0.0186 (after 0.0186)"

test limit-10 {an index that falls} -body {
    set path [variant {{index_2 \("0.001, 0.0234,} {index_2 ("0.001, 0.0009,}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:201: index_2 does not rise at 0.0009 (after 0.001)"

test limit-11 {an index entry that is not a number} -body {
    set path [variant {{index_1 \("0.0186, 0.51636,} {index_1 ("0.0186, 0.5x,}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:188: index_1 holds '0.5x', not a number"

test limit-12 {a unit without its scale} -body {
    set path [variant [set-value time_unit {"ns"}]]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:28: time_unit 'ns' is not a unit"

test limit-13 {a capacitance unit that is not one} -body {
    set path [variant {{capacitive_load_unit \(1,pf\)} {capacitive_load_unit (1,kohm)}}]
    flowerror {alcorn::corners::header $path}
} -result "[file join $scratch variant sg13g2_stdcell_typ_1p50V_25C.lib]:24: capacitive_load_unit (1,kohm) is not a capacitance unit"

# SHIPPED FILES
proc kit {names} {
    set directory [file join $::scratch kit]
    file delete -force $directory
    file mkdir $directory
    foreach name $names {
        alcorn::writefile [file join $directory $name] ""
    }
    return $directory
}

test files-1 {a folder without libraries} -body {
    set directory [kit {}]
    flowerror {alcorn::corners::libraries $directory}
} -result "[file join $scratch kit]: no Liberty files"

test files-2 {a library off the grid} -body {
    set directory [kit {sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_stdcell_typ_1p20V_85C.lib}]
    flowerror {alcorn::corners::libraries $directory}
} -match glob -result "[file join $scratch kit sg13g2_stdcell_typ_1p20V_85C.lib]: typ_1p20V_85C is not on the corner grid (*"

test files-3 {two libraries of one process and family} -body {
    set directory [kit {sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_stdcell_typ_1p08V_125C.lib}]
    flowerror {alcorn::corners::libraries $directory}
} -result "[file join $scratch kit sg13g2_stdcell_typ_1p20V_25C.lib]: [file join $scratch kit sg13g2_stdcell_typ_1p08V_125C.lib] is already the typ library of the 1.20 V family"

test files-4 {a library of another name} -body {
    set directory [kit {other_typ_1p20V_25C.lib}]
    flowerror {alcorn::corners::libraries $directory}
} -result "[file join $scratch kit other_typ_1p20V_25C.lib]: file name does not start with sg13g2_stdcell_"

test files-5 {libraries in grid order} -body {
    set directory [kit {sg13g2_stdcell_fast_1p65V_m40C.lib sg13g2_stdcell_typ_1p50V_25C.lib sg13g2_stdcell_slow_1p08V_125C.lib}]
    dict keys [alcorn::corners::libraries $directory]
} -result {typ_1p50V_25C slow_1p08V_125C fast_1p65V_m40C}

test models-1 {the kit has every section} -body {
    alcorn::corners::CheckSections [alcorn::corners::models]
} -result {}

test models-2 {a model file without mos_ff} -body {
    set path [file join $scratch cornerMOSlv.lib]
    alcorn::writefile $path ".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_ss\n.ENDL mos_ss\n.LIB mos_ff_mismatch\n.ENDL mos_ff_mismatch\n"
    flowerror {alcorn::corners::CheckSections $path}
} -result "[file join $scratch cornerMOSlv.lib]: no section mos_ff"

# STEP
test step-1 {report and specs} -body {
    set report [file join $scratch step corners.md]
    set build [file join $scratch step corners.tcl]
    set counts [alcorn::corners::write "" $report $build]
    set markdown [alcorn::readfile $report]
    set specs [alcorn::corners::load $build]
    list $counts [string match "*Generated by `bin/alcorn corners`*" [join [lrange [split $markdown \n] 0 3] \n]] \
        [regexp -all -line {^\| sg13g2_stdcell_\S+ \| mos_} $markdown] \
        [regexp -all -line {^\| [a-z]+_[0-9]p[0-9]+V_m?[0-9]+C \|.*\| (yes)? \|$} $markdown] \
        [regexp -all -line {\| yes \|$} $markdown] \
        [expr {[dict keys $specs] eq [alcorn::corners::release]}]
} -result {{6 48 14} 1 6 48 8 1}

test step-2 {the spec file holds what spec returns} -body {
    set specs [alcorn::corners::load [file join $scratch step corners.tcl]]
    expr {[dict get $specs slow_1p35V_m40C] eq [alcorn::corners::spec slow_1p35V_m40C]}
} -result 1

test step-3 {the spec file is missing} -body {
    flowerror {alcorn::corners::load [file join $scratch nothing corners.tcl]}
} -result "[file join $scratch nothing corners.tcl]: not found, run 'bin/alcorn corners' first"

test step-4 {the command refuses another kit} -body {
    set status [catch {exec tclsh [alcorn::path bin alcorn] corners nokit 2>@1} output]
    list $status $output
} -result {1 {alcorn corners: kit nokit is not supported, only ihp-sg13g2
child process exited abnormally}}

file delete -force $scratch
foreach name [info globals] {
    if {$name ni $corners_globals && $name ne "corners_globals"} {
        unset $name
    }
}
unset corners_globals
rename variant {}
rename drop {}
rename set-value {}
rename kit {}
cleanupTests
