namespace eval alcorn::libhdr {}

# A header and each of its groups are dicts of the same shape:
#   name     group name (the library name at the top)
#   line     line of the group statement
#   simple   attribute -> value, quotes removed
#   complex  attribute -> list of occurrences, each a list of arguments
#   groups   group type -> group name -> group dict
#   lines    attribute -> line of its first occurrence
# The top level also holds file, the path that was read.
proc alcorn::libhdr::read {path} {
    set lexer [dict create path $path text [alcorn::readfile $path] position 0 line 1 ahead {}]

    lassign [Next lexer] kind value line
    if {$kind ne "word" || $value ne "library"} {
        Fail lexer $line "expected a library group, found '$value'"
    }
    set arguments [Arguments lexer]
    if {[llength $arguments] != 1} {
        Fail lexer $line "the library group takes one name"
    }
    Expect lexer "\{" $line
    set header [Group lexer library [lindex $arguments 0] $line 1]
    dict set header file $path
    return $header
}

# STATEMENTS
proc alcorn::libhdr::Group {lexervar type name opened top} {
    upvar 1 $lexervar lexer
    set group [dict create name $name line $opened simple {} complex {} groups {} lines {}]

    while 1 {
        lassign [Next lexer] kind word line
        if {$kind eq "\}"} {
            break
        }
        if {$kind eq "eof"} {
            Fail lexer $opened "$type ($name) is not closed"
        }
        if {$kind ne "word"} {
            Fail lexer $line "expected an attribute or a group, found '$word'"
        }

        # The header ends at the first cell, so the cells are never read.
        if {$top && $word eq "cell" && [lindex [Peek lexer] 0] eq "("} {
            return $group
        }

        lassign [Next lexer] kind value
        if {$kind eq ":"} {
            lassign [Next lexer] kind value
            if {$kind ni {word string}} {
                Fail lexer $line "$word has no value"
            }
            Expect lexer ";" $line
            if {[dict exists $group simple $word]} {
                Fail lexer $line "$word is given twice"
            }
            dict set group simple $word $value
            dict set group lines $word $line
            continue
        }
        if {$kind ne "("} {
            Fail lexer $line "expected ':' or '(' after $word, found '$value'"
        }

        set arguments [Arguments lexer 1]
        lassign [Next lexer] kind value
        if {$kind eq ";"} {
            set occurrences {}
            if {[dict exists $group complex $word]} {
                set occurrences [dict get $group complex $word]
            } else {
                dict set group lines $word $line
            }
            lappend occurrences $arguments
            dict set group complex $word $occurrences
        } elseif {$kind eq "\{"} {
            set child [join $arguments ,]
            if {[dict exists $group groups $word $child]} {
                Fail lexer $line "$word ($child) is given twice"
            }
            dict set group groups $word $child [Group lexer $word $child $line 0]
        } else {
            Fail lexer $line "expected ';' or '\{' after $word (...), found '$value'"
        }
    }

    if {$top} {
        lassign [Next lexer] kind value line
        if {$kind ne "eof"} {
            Fail lexer $line "text after the end of the library group"
        }
    }
    return $group
}

# Reads '( a, "b c", d )'. The opening parenthesis has been read already
# when opened is set.
proc alcorn::libhdr::Arguments {lexervar {opened 0}} {
    upvar 1 $lexervar lexer
    if {!$opened} {
        lassign [Next lexer] kind value line
        if {$kind ne "("} {
            Fail lexer $line "expected '(', found '$value'"
        }
    }
    set arguments {}
    lassign [Next lexer] kind value line
    if {$kind eq ")"} {
        return $arguments
    }
    while 1 {
        if {$kind ni {word string}} {
            Fail lexer $line "expected an argument, found '$value'"
        }
        lappend arguments $value
        lassign [Next lexer] kind value line
        if {$kind eq ")"} {
            return $arguments
        }
        if {$kind ne ","} {
            Fail lexer $line "expected ',' or ')', found '$value'"
        }
        lassign [Next lexer] kind value line
    }
}

# A missing ';' or '{' is reported on the line of its statement, not on
# the line of whatever follows it.
proc alcorn::libhdr::Expect {lexervar wanted line} {
    upvar 1 $lexervar lexer
    lassign [Next lexer] kind value
    if {$kind ne $wanted} {
        Fail lexer $line "expected '$wanted', found '$value'"
    }
}

# TOKENS
# A token is {kind value line}. Kind is word, string, one of ( ) { } : ; ,
# or eof.
proc alcorn::libhdr::Peek {lexervar} {
    upvar 1 $lexervar lexer
    if {[dict get $lexer ahead] eq ""} {
        dict set lexer ahead [Scan lexer]
    }
    return [dict get $lexer ahead]
}

proc alcorn::libhdr::Next {lexervar} {
    upvar 1 $lexervar lexer
    set token [Peek lexer]
    dict set lexer ahead {}
    return $token
}

# Scanning goes by offset into the whole file text, so a header of a few
# hundred lines costs the same in a file of any size.
proc alcorn::libhdr::Scan {lexervar} {
    upvar 1 $lexervar lexer
    set text [dict get $lexer text]
    set position [dict get $lexer position]
    set line [dict get $lexer line]

    while 1 {
        if {[regexp -start $position -indices {\A(?:[ \t\r\n]+|\\[ \t]*\r?\n)} $text span]} {
            set skipped [string range $text {*}$span]
        } elseif {[regexp -start $position -indices {\A/\*.*?\*/} $text span]} {
            set skipped [string range $text {*}$span]
        } elseif {[string range $text $position $position+1] eq "/*"} {
            Fail lexer $line "comment is not closed"
        } else {
            break
        }
        incr line [regexp -all {\n} $skipped]
        set position [expr {[lindex $span 1] + 1}]
    }

    if {$position >= [string length $text]} {
        set token [list eof "end of file" $line]
        set span [list $position [expr {$position - 1}]]
    } elseif {[regexp -start $position -indices {\A[A-Za-z0-9_.+\-!\[\]]+} $text span]} {
        set token [list word [string range $text {*}$span] $line]
    } elseif {[regexp -start $position -indices {\A[(){}:;,]} $text span]} {
        set character [string range $text {*}$span]
        set token [list $character $character $line]
    } elseif {[regexp -start $position -indices {\A"((?:[^"\\]|\\.)*)"} $text span inner]} {
        set value [string range $text {*}$inner]
        set value [regsub -all {\\[ \t]*\r?\n} $value ""]
        set token [list string $value $line]
    } elseif {[string index $text $position] eq "\""} {
        Fail lexer $line "string is not closed"
    } else {
        set rest [lindex [split [string range $text $position $position+200] \n] 0]
        Fail lexer $line "cannot parse '[string trim $rest]'"
    }

    set end [expr {[lindex $span 1] + 1}]
    incr line [regexp -all {\n} [string range $text $position $end-1]]
    dict set lexer position $end
    dict set lexer line $line
    return $token
}

proc alcorn::libhdr::Fail {lexervar line message} {
    upvar 1 $lexervar lexer
    alcorn::fail "[dict get $lexer path]:$line: $message"
}
