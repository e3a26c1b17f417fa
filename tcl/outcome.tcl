namespace eval alcorn::outcome {
    variable classes {flipflop setup hold recovery removal latch_setup latch_hold clockgate gated_pulse}
}

# READING A TRIAL BLOCK
# Only the measures named in crossings may fail without stopping the job,
# because a missing 50 % crossing is how a failing trial shows up.
proc alcorn::outcome::parse {text source {crossings delay}} {
    set figures {}
    set failed {}
    set number 0
    set ended 0
    set last 0

    foreach line [split $text \n] {
        incr number

        # ngspice redraws its progress line with a carriage return
        foreach part [split $line \r] {
            set part [string trimright $part]
            if {$part eq "" || [Echo $part]} {
                continue
            }
            if {$ended} {
                Refuse $source $number "text after @@end@@" $part
            }
            set last $number
            if {$part eq "@@end@@"} {
                set ended 1
                continue
            }
            if {[string match -nocase "*model issue*" $part]} {
                continue
            }

            if {[regexp {^Error: measure\s+(\S+)\s} $part -> name]} {
                if {$name ni $crossings} {
                    Refuse $source $number "measure $name failed" $part
                }
                continue
            }
            if {[regexp {^\s*meas\s+\S+\s+(\S+)\s.*failed!$} $part -> name]} {
                if {$name ni $crossings} {
                    Refuse $source $number "measure $name failed" $part
                }
                if {$name in $failed || [dict exists $figures $name]} {
                    Refuse $source $number "measure $name given twice" $part
                }
                lappend failed $name
                continue
            }

            if {[regexp {^([A-Za-z_]\w*)\s*=(.*)$} $part -> name rest]} {
                if {[catch {Figure $rest} value]} {
                    Refuse $source $number "cannot read figure $name" $part
                }
                if {$name in $failed || [dict exists $figures $name]} {
                    Refuse $source $number "figure $name given twice" $part
                }
                if {$name eq "settled" && $value != 1} {
                    Refuse $source $number "settle flag is not 1" $part
                }
                dict set figures $name $value
                continue
            }

            if {[regexp -nocase {\m(error|fatal|aborted)\M|timestep too small|singular|no convergence|failed!} $part]} {
                Refuse $source $number "ngspice error" $part
            }
        }
    }

    if {![dict exists $figures settled]} {
        alcorn::fail "$source line $last: block ends without the settle flag (settled = 1)"
    }
    return [dict create source $source figures $figures failed $failed]
}

# ngspice echoes every command after its prompt, and lines of a control
# block after '> '. The command text can hold anything, so it is never read.
proc alcorn::outcome::Echo {line} {
    return [regexp {^(ngspice \d+ -> |> )} $line]
}

proc alcorn::outcome::Refuse {source number what line} {
    alcorn::fail "$source line $number: $what: '[string trim $line]'"
}

# A figure is a number, optionally followed by 'key= number' pairs
# (at= for min and max, targ= and trig= for a delay).
proc alcorn::outcome::Figure {rest} {
    set words [regexp -all -inline {\S+} [regsub -all {=\s+} $rest =]]
    if {[llength $words] == 0} {
        error "no value"
    }
    set value [alcorn::number [lindex $words 0]]
    foreach word [lrange $words 1 end] {
        if {![regexp {^[A-Za-z_]\w*=(.+)$} $word -> number]} {
            error "stray text '$word'"
        }
        alcorn::number $number
    }
    return $value
}

# JUDGING A TRIAL
# figures is the figures dict of parse, so a crossing that failed is simply
# absent and reads as no crossing. Every other figure a class needs must be
# there. params may carry a source to name in errors.
proc alcorn::outcome::judge {figures class params} {
    variable classes
    set source $class
    if {![catch {dict exists $params source} exists] && $exists} {
        set source [dict get $params source]
    }
    if {[catch {dict size $figures}]} {
        alcorn::fail "$source: figures are not a dict: '$figures'"
    }
    if {$class ni $classes} {
        alcorn::fail "$source: unknown trial class '$class'"
    }
    if {![dict exists $figures settled] || [dict get $figures settled] != 1} {
        alcorn::fail "$source: no settle flag, so the transient did not reach its stop time"
    }

    set vdd [Parameter $source $params vdd]
    if {$vdd <= 0} {
        alcorn::fail "$source: vdd must be positive, not $vdd"
    }
    set band [expr {0.1 * $vdd}]

    # MID-RAIL END
    set final [Need $source $figures final]
    if {$final > $band && $final < $vdd - $band} {
        return fail
    }

    switch -- $class {
        flipflop - setup - hold - recovery - latch_setup {
            set rail [expr {[Level $source $params expect] * $vdd}]
            set limit [expr {1.1 * [Relaxed $source $params delay]}]
            set delay [Crossing $figures delay]
            set pass [expr {abs($final - $rail) <= $band && $delay ne "" && $delay <= $limit}]
        }
        removal {
            set rail [expr {[Level $source $params rail] * $vdd}]
            set vmin [Need $source $figures vmin]
            set vmax [Need $source $figures vmax]
            set pass [expr {abs($vmin - $rail) <= $band && abs($vmax - $rail) <= $band}]
        }
        latch_hold {
            set rail [expr {[Level $source $params rail] * $vdd}]
            set vmin [Need $source $figures vmin]
            set vmax [Need $source $figures vmax]
            set pass [expr {abs($final - $rail) <= $band && $vmax - $vmin < $band}]
        }
        gated_pulse {
            # a clock pulse through an open clock gate: GCLK reaches its
            # rail, comes back, and rises at most 10 % late
            set vmax [Need $source $figures vmax]
            set limit [expr {1.1 * [Relaxed $source $params delay]}]
            set delay [Crossing $figures delay]
            set pass [expr {$vmax >= $vdd - $band && $final <= $band && $delay ne "" && $delay <= $limit}]
        }
        clockgate {
            set vmax [Need $source $figures vmax]
            if {[Level $source $params expect]} {
                set widthLimit [expr {0.9 * [Relaxed $source $params width]}]
                set delayLimit [expr {1.1 * [Relaxed $source $params delay]}]
                set width [Crossing $figures width]
                set delay [Crossing $figures delay]
                set pass [expr {$vmax >= $vdd - $band
                                && $width ne "" && $width >= $widthLimit
                                && $delay ne "" && $delay <= $delayLimit}]
            } else {
                # No pulse expected, so a runt of any height counts against it
                # and a missing crossing is the normal case.
                set pass [expr {$vmax < $band}]
            }
        }
    }
    return [expr {$pass ? "pass" : "fail"}]
}

proc alcorn::outcome::Need {source figures name} {
    if {![dict exists $figures $name]} {
        alcorn::fail "$source: figure $name is missing"
    }
    return [dict get $figures $name]
}

# Empty when there was no crossing.
proc alcorn::outcome::Crossing {figures name} {
    if {![dict exists $figures $name]} {
        return ""
    }
    return [dict get $figures $name]
}

proc alcorn::outcome::Parameter {source params name} {
    if {[catch {dict exists $params $name} exists] || !$exists} {
        alcorn::fail "$source: parameter $name is missing"
    }
    set value [dict get $params $name]
    if {![string is double -strict $value]} {
        alcorn::fail "$source: parameter $name is not a number: '$value'"
    }
    return $value
}

proc alcorn::outcome::Level {source params name} {
    set value [Parameter $source $params $name]
    if {$value != 0 && $value != 1} {
        alcorn::fail "$source: parameter $name must be 0 or 1, not '$value'"
    }
    return [expr {int($value)}]
}

# relaxed is either the relaxed delay alone or the relaxed trial's figures.
proc alcorn::outcome::Relaxed {source params name} {
    if {[catch {dict exists $params relaxed} exists] || !$exists} {
        alcorn::fail "$source: parameter relaxed is missing"
    }
    set relaxed [dict get $params relaxed]
    if {[string is double -strict $relaxed]} {
        if {$name ne "delay"} {
            alcorn::fail "$source: relaxed is a delay alone, the relaxed $name is needed too"
        }
        set value $relaxed
    } elseif {[catch {llength $relaxed} length] || $length < 2} {
        alcorn::fail "$source: relaxed is not a number: '$relaxed'"
    } elseif {[catch {dict exists $relaxed $name} exists] || !$exists} {
        alcorn::fail "$source: relaxed figures lack $name: '$relaxed'"
    } else {
        set value [dict get $relaxed $name]
    }
    if {![string is double -strict $value] || $value <= 0} {
        alcorn::fail "$source: relaxed $name must be a positive number, not '$value'"
    }
    return $value
}
