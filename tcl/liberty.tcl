namespace eval alcorn::liberty {
    variable templates {}
}

# UNITS
# The result tables hold ns, pF, pJ and pW; the header's units decide
# what is written.
proc alcorn::liberty::unit {text kind} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    set pattern [dict get {time {^1([fpnum]?)s$} capacitance {^1([fpnum]?)f$} power {^1([fpnum]?)W$} voltage {^1([fpnum]?)V$}} $kind]
    if {![regexp -nocase $pattern [string trim $text {"}] -> prefix]} {
        alcorn::fail "unit '$text' is not a $kind unit that the writer knows"
    }
    return [dict get $scales $prefix]
}

proc alcorn::liberty::scales {spec} {
    set source [dict get $spec source]
    foreach {name attribute kind} {capacitance capacitive_load_unit capacitance time time_unit time
        voltage voltage_unit voltage power leakage_power_unit power} {
        set text [dict get $spec $attribute]
        if {$attribute eq "capacitive_load_unit"} {
            lassign $text number suffix
            set text 1$suffix
        }
        if {[catch {unit $text $kind} value]} {
            alcorn::fail "[alcorn::char::where $source $attribute]: $value"
        }
        set $name $value
    }
    set capacitance [expr {$number * $capacitance}]
    if {$voltage != 1} {
        alcorn::fail "[alcorn::char::where $source voltage_unit]: voltage_unit [dict get $spec voltage_unit] is not supported"
    }
    # internal energy is in capacitance unit times voltage unit squared
    return [dict create time [expr {1e-9 / $time}] capacitance [expr {1e-12 / $capacitance}] \
        energy [expr {1e-12 / $capacitance}] power [expr {1e-12 / $power}]]
}

# FORMATTING
proc alcorn::liberty::number {value} {
    return [format %.6g $value]
}

proc alcorn::liberty::vector {values scale} {
    return "\"[join [lmap value $values {number [expr {$value * $scale}]}] {, }]\""
}

# A template per distinct pair of variables and indices
proc alcorn::liberty::template {kind variables indices} {
    variable templates
    set key [list $kind $variables $indices]
    if {![dict exists $templates $key]} {
        set size [join [lmap index $indices {llength $index}] x]
        dict set templates $key "${kind}_${size}_[dict size $templates]"
    }
    return [dict get $templates $key]
}

proc alcorn::liberty::table {indent group kind variables indices rows scale} {
    set name [template $kind $variables $indices]
    set pad [string repeat " " $indent]
    set lines [list "$pad$group ($name) \{"]
    if {[llength $indices] == 1} {
        lappend lines "$pad  values ([vector $rows $scale]);"
    } else {
        set formatted [lmap row $rows {vector $row $scale}]
        lappend lines "$pad  values ([join $formatted ", \\\n$pad    "]);"
    }
    lappend lines "$pad\}"
    return [join $lines \n]
}

proc alcorn::liberty::templatetext {} {
    variable templates
    set lines {}
    dict for {key name} $templates {
        lassign $key kind variables indices
        set group [expr {$kind in {energy passive} ? "power_lut_template" : "lu_table_template"}]
        lappend lines "  $group ($name) \{"
        set n 1
        foreach variable $variables {
            lappend lines "    variable_$n : $variable;"
            incr n
        }
        set n 1
        foreach index $indices {
            lappend lines "    index_$n ([vector $index 1]);"
            incr n
        }
        lappend lines "  \}"
    }
    return [join $lines \n]
}

# CELL
# IQ is written as the first output, which shows it; a clock gate's
# GCLK shows its latched enable only while CLK is high.
proc alcorn::liberty::when {state cell} {
    set terms {}
    set clock [dict get $cell clock]
    dict for {pin level} $state {
        if {$pin eq "IQ"} {
            if {[dict get $cell group] eq "clockgate" && !([dict exists $state $clock] && [dict get $state $clock])} {
                continue
            }
            set pin [lindex [dict get $cell outputs] 0]
        }
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# LEAVEOUT names timing types whose groups are not written, because a
# measured miss stands against them in signoff/pending.
proc alcorn::liberty::cell {result scales {leaveout {}}} {
    set name [dict get $result cell]
    # tables the release leaves out of this cell alone
    if {[dict exists $result leaveout]} {
        lappend leaveout {*}[dict get $result leaveout]
    }
    set cell [alcorn::cell::load $name]
    set grids [dict get $result grids]
    set time [dict get $scales time]
    set cap [dict get $scales capacitance]
    set energy [dict get $scales energy]
    set constraintvars {constrained_pin_transition related_pin_transition}
    set group [dict get $cell group]
    set storage [dict get $cell $group]

    set out {}
    lappend out "  cell ($name) \{"
    lappend out "    area : [number [alcorn::cell::area $name]];"

    # LEAKAGE
    set total 0.0
    set count 0
    foreach {state value} [dict get $result leakage] {
        set total [expr {$total + $value}]
        incr count
    }
    lappend out "    cell_leakage_power : [number [expr {$total / $count * [dict get $scales power]}]];"
    foreach {state value} [dict get $result leakage] {
        lappend out "    leakage_power () \{" \
            "      when : \"[when $state $cell]\";" \
            "      value : [number [expr {$value * [dict get $scales power]}]];" \
            "      related_pg_pin : VDD;" \
            "    \}"
    }
    lappend out "    pg_pin (VDD) \{" "      voltage_name : VDD;" "      pg_type : primary_power;" "    \}" \
        "    pg_pin (VSS) \{" "      voltage_name : VSS;" "      pg_type : primary_ground;" "    \}"
    if {$group eq "clockgate"} {
        set internal [dict get $storage internal]
        lappend out "    clock_gating_integrated_cell : \"[dict get $storage kind]\";" \
            "    statetable (\"[dict get $storage inputs]\", \"$internal\") \{" \
            "      table : \"[dict get $storage table]\";" "    \}" \
            "    pin ($internal) \{" "      direction : internal;" "      internal_node : \"$internal\";" "    \}"
    } else {
        lappend out "    $group ([dict get $storage state], [dict get $storage inverse]) \{"
        foreach attribute {clocked_on next_state enable data_in clear preset clear_preset_var1 clear_preset_var2} {
            if {[dict exists $storage $attribute]} {
                lappend out "      $attribute : \"[dict get $storage $attribute]\";"
            }
        }
        lappend out "    \}"
    }

    # INPUTS
    foreach pin [alcorn::cell::inputs $cell] {
        set attributes [dict get $cell pins $pin]
        set capacitance [dict get $result passive $pin capacitance]
        lappend out "    pin ($pin) \{" "      direction : input;"
        if {[dict exists $attributes clock]} {
            lappend out "      clock : true;"
        }
        if {[dict exists $attributes nextstate_type]} {
            lappend out "      nextstate_type : [dict get $attributes nextstate_type];"
        }
        foreach attribute {clock_gate_clock_pin clock_gate_enable_pin} {
            if {[dict exists $attributes $attribute]} {
                lappend out "      $attribute : true;"
            }
        }
        lappend out "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      capacitance : [number [expr {max([dict get $capacitance rise], [dict get $capacitance fall]) * $cap}]];" \
            "      rise_capacitance : [number [expr {[dict get $capacitance rise] * $cap}]];" \
            "      fall_capacitance : [number [expr {[dict get $capacitance fall] * $cap}]];"
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc pin] ne $pin} continue
            lappend out {*}[checkgroup $arc $result $time $constraintvars $leaveout]
        }
        dict for {state edges} [dict get $result passive $pin energy] {
            set when [when $state $cell]
            lappend out "      internal_power () \{" "        when : \"$when\";"
            foreach edge {rise fall} {
                lappend out [table 8 ${edge}_power passive input_transition_time [dict get $grids passive] [dict get $edges $edge] $energy]
            }
            lappend out "      \}"
        }
        lappend out "    \}"
    }

    lappend out {*}[outputs $result $scales]
    lappend out "  \}"
    return [join $out \n]
}

# OUTPUTS
# The output pins of a cell from its delay, transition and energy
# tables. The first output falls on clear, any second one rises.
proc alcorn::liberty::outputs {result scales} {
    set cell [alcorn::cell::load [dict get $result cell]]
    set time [dict get $scales time]
    set cap [dict get $scales capacitance]
    set energy [dict get $scales energy]
    set delayvars {input_net_transition total_output_net_capacitance}
    set energyvars {input_transition_time total_output_net_capacitance}
    lassign [dict get $result grids delay] slews loads
    set delayindex [list $slews [lmap load $loads {expr {$load}}]]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clear [dict get $cell clear]
    set preset [dict get $cell preset]
    set group [dict get $cell group]
    set out {}
    set q [lindex [dict get $cell outputs] 0]
    foreach pin [dict get $cell outputs] {
        set attributes [dict get $cell pins $pin]
        set function [expr {[dict exists $attributes function] ? "function : \"[dict get $attributes function]\";"
            : "state_function : \"[dict get $attributes state_function]\";"}]
        lappend out "    pin ($pin) \{" "      direction : output;" "      $function" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      max_capacitance : [number [expr {[lindex $loads end] * $cap * 1e-12 / 1e-12}]];"
        if {[dict exists $attributes clock_gate_out_pin]} {
            lappend out "      clock_gate_out_pin : true;"
        }
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc pin] ne $pin} continue
            set type [dict get $arc type]
            lappend out "      timing () \{" "        related_pin : \"[dict get $arc related]\";" \
                "        timing_type : $type;" "        timing_sense : [dict get $arc sense];"
            if {$type in {rising_edge falling_edge} && $group eq "latch"} {
                set source [dict get $result enable]
                set edges {rise fall}
            } elseif {$type eq "preset" && $group eq "latch"} {
                lassign [alcorn::latch::releasewhen $cell] when sdf
                lappend out "        when : \"$when\";" "        sdf_cond : \"$sdf\";"
                set source [dict get $result release]
                set edges rise
            } elseif {$type eq "combinational"} {
                set source [dict get $result [expr {$group eq "clockgate" ? "gate" : "data"}]]
                set edges {rise fall}
            } elseif {$type eq "rising_edge"} {
                set released [concat $clear $preset]
                lappend out "        when : \"[join $released &]\";" \
                    "        sdf_cond : \"[join [lmap name $released {string cat $name " == 1'b1"}] { && }]\";"
                set source [dict get $result clock]
                set edges {rise fall}
            } elseif {[dict get $arc related] eq $preset} {
                set source [dict get $result preset]
                set edges [expr {$pin eq $q ? "rise" : "fall"}]
            } else {
                set source [dict get $result clear]
                set edges [expr {$pin eq $q ? "fall" : "rise"}]
            }
            foreach edge $edges {
                lappend out [table 8 cell_$edge delay $delayvars $delayindex [dict get $source d_${pin}_$edge] $time]
                lappend out [table 8 ${edge}_transition delay $delayvars $delayindex [dict get $source t_${pin}_$edge] $time]
            }
            lappend out "      \}"
        }
        # per related pin, the deck that gives each output edge its energy
        set released [expr {$clear ne {} && [dict exists $result release] ? [list rise release] : {}}]
        set powers [dict get [dict create \
            latch [concat [list $clock {rise enable fall enable} $data {rise data fall data}] \
                [expr {$clear eq {} ? {} : [list $clear [concat $released {fall clear}]]}]] \
            clockgate [list $clock {rise gate fall gate}] \
            ff [concat [list $clock {rise clock fall clock} $clear [list [expr {$pin eq $q ? "fall" : "rise"}] clear]] \
                [expr {$preset eq {} ? {} : [list $preset [list [expr {$pin eq $q ? "rise" : "fall"}] preset]]}]]] $group]
        foreach {related sources} $powers {
            lappend out "      internal_power () \{" "        related_pin : \"$related\";"
            foreach {edge source} $sources {
                lappend out [table 8 ${edge}_power energy $energyvars $delayindex [dict get $result $source e_${pin}_$edge] $energy]
            }
            lappend out "      \}"
        }
        lappend out "    \}"
    }
    return $out
}

# Constraint and pulse-width groups on an input pin. LEAVEOUT names timing
# types, or constraint tables such as hold_rise, that are not written
# because a measured miss stands against them in signoff/pending.
proc alcorn::liberty::checkgroup {arc result time variables {leaveout {}}} {
    set type [dict get $arc type]
    set grids [dict get $result grids]
    set left "      /* $type to [dict get $arc related] left out: it misses its bound between grid points */"
    if {$type in $leaveout} {
        return [list $left]
    }
    set absent "      /* $type to [dict get $arc related]: not characterised at this corner yet */"
    set out [list "      timing () \{" "        related_pin : \"[dict get $arc related]\";" "        timing_type : $type;"]
    if {$type eq "min_pulse_width"} {
        foreach level [dict get $arc levels] {
            lassign [dict get $result pulse [dict get $arc pin]_$level] slews row
            set group [expr {$level eq "high" ? "rise_constraint" : "fall_constraint"}]
            lappend out [table 8 $group pulse related_pin_transition [list $slews] $row $time]
        }
    } else {
        set tables [alcorn::constraint::tables [alcorn::cell::load [dict get $result cell]]]
        set written 0
        set characterised 0
        foreach edge {rise fall} {
            # the tables of this pin, type and edge; views of one pin give
            # each entry as the larger of theirs
            set names [lmap {name table} $tables {
                expr {[dict get $table pin] eq [dict get $arc pin] && [dict get $table type] eq $type
                    && [dict get $table edge] eq $edge && [dict exists $result constraint $name] ? $name : [continue]}
            }]
            if {$names eq {}} continue
            set characterised 1
            set missed [lmap name $names {expr {$name in $leaveout ? $name : [continue]}}]
            if {$missed ne {}} {
                lappend out "        /* [join $missed {, }] left out: it misses its bound between grid points */"
                continue
            }
            lappend out [table 8 ${edge}_constraint constraint $variables [dict get $grids [lindex $names 0]] \
                [larger $result $names] $time]
            incr written
        }
        if {$written == 0} {
            return [list [expr {$characterised ? $left : $absent}]]
        }
    }
    lappend out "      \}"
    return $out
}

# Entry by entry the largest of constraint tables on one grid
proc alcorn::liberty::larger {result names} {
    set first [lindex $names 0]
    set rows [dict get $result constraint $first]
    foreach name [lrange $names 1 end] {
        if {![alcorn::char::samegrid [dict get $result grids $name] [dict get $result grids $first]]} {
            alcorn::fail "[dict get $result cell]: $name and $first lie on different grids"
        }
        set rows [lmap row $rows other [dict get $result constraint $name] {
            lmap value $row value2 $other {expr {max($value, $value2)}}
        }]
    }
    return $rows
}

# LIBRARY
proc alcorn::liberty::library {corner results {name {}} {command {bin/alcorn liberty}} {leaveout {}}} {
    variable templates
    set templates {}
    set spec [alcorn::corners::spec $corner]
    set scales [scales $spec]
    if {$name eq {}} {
        set name sg13g2_alcorn_$corner
    }
    set cells [lmap result $results {cell $result $scales $leaveout}]
    set vdd [dict get $spec vdd]
    set temp [dict get $spec temp]
    set lines [list \
        "/* Generated by '$command' from our own ngspice runs on the extracted netlists; do not edit. */" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit ([join [dict get $spec capacitive_load_unit] ,]);"]
    foreach attribute {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        lappend lines "  $attribute : \"[dict get $spec $attribute]\";"
    }
    foreach attribute {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
        output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
        default_max_transition nom_process} {
        lappend lines "  $attribute : [dict get $spec $attribute];"
    }
    lappend lines "  nom_voltage : $vdd;" "  nom_temperature : $temp;" \
        "  voltage_map (VDD, $vdd);" "  voltage_map (VSS, 0);" \
        "  operating_conditions ($corner) \{" "    process : [dict get $spec nom_process];" \
        "    temperature : $temp;" "    voltage : $vdd;" "  \}" \
        "  default_operating_conditions : $corner;" \
        [templatetext] {*}$cells "\}"
    return "[join $lines \n]\n"
}

proc alcorn::cmd::liberty {corner args} {
    set options [alcorn::options $args [list cells {} output [alcorn::path build liberty sg13g2_alcorn_$corner.lib] leave-out {}]]
    set cells [dict get $options cells]
    set output [dict get $options output]
    set leaveout [dict get $options leave-out]
    set known {setup_rising hold_rising recovery_rising removal_rising setup_falling hold_falling min_pulse_width
        setup_rise setup_fall hold_rise hold_fall recovery_rise removal_rise}
    foreach type $leaveout {
        if {$type ni $known} {
            alcorn::fail "--leave-out: '$type' is no timing type or constraint table of the cells"
        }
    }
    set results {}
    foreach cell $cells {
        set path [alcorn::path build char $corner $cell tables.tcl]
        if {![file exists $path]} {
            alcorn::fail "$path: no result tables for $cell at $corner"
        }
        lappend results [alcorn::readfile $path]
    }
    set command [join [concat bin/alcorn liberty $corner $args]]
    alcorn::writefile $output [alcorn::liberty::library $corner $results {} $command $leaveout]
    puts "liberty $corner: [llength $results] cells in $output"
}
