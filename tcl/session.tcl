namespace eval alcorn::session {
    variable marker @@end@@
}

# .spiceinit of a run folder: one thread and the kit's compiled models
proc alcorn::session::spiceinit {dir} {
    set lines [list "set num_threads=1"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi '[alcorn::pdk libs.tech ngspice osdi $model.osdi]'"
    }
    alcorn::writefile [file join $dir .spiceinit] "[join $lines \n]\n"
}

# An ngspice process in pipe mode, started in the deck's folder.
proc alcorn::session::open {deck} {
    set dir [file dirname [file normalize $deck]]
    set here [pwd]
    cd $dir
    set status [catch {::open [list | ngspice -p [file tail $deck] 2>@1] r+} channel]
    cd $here
    if {$status} {
        alcorn::fail "$deck: ngspice did not start: $channel"
    }
    fconfigure $channel -buffering line -translation lf
    variable decks
    set decks($channel) [file normalize $deck]
    return $channel
}

# Send commands and return everything printed up to the marker line.
proc alcorn::session::send {channel commands {label ngspice} {limit 200000}} {
    variable marker
    if {$label eq "ngspice"} {
        set label [deck $channel]
    }
    foreach command [concat $commands [list "echo $marker"]] {
        if {[catch {puts $channel $command} message]} {
            alcorn::fail "$label: ngspice ended before the marker ($message)"
        }
    }
    set text {}
    set count 0
    while {[gets $channel line] >= 0} {
        if {$line eq $marker} {
            return $text
        }
        append text $line \n
        if {[incr count] > $limit} {
            alcorn::fail "$label: ngspice printed more than $limit lines without finishing"
        }
    }
    alcorn::fail "$label: ngspice ended before the marker:\n[string range $text end-2000 end]"
}

proc alcorn::session::close {channel} {
    variable decks
    catch {puts $channel quit}
    catch {::close $channel}
    unset -nocomplain decks($channel)
}

proc alcorn::session::deck {channel} {
    variable decks
    return [expr {[info exists decks($channel)] ? $decks($channel) : "ngspice"}]
}
