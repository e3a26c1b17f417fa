# Run from anywhere: tclsh tests/cases/outcome/decks/record.tcl
set decks [file dirname [file normalize [info script]]]
set cases [file dirname $decks]
cd $decks

# RECORD EACH DECK
# One ngspice process per deck, every trial of the deck on its stdin, with
# stderr folded into stdout as the flow reads it.
foreach deck {inverter abort pulse} {
    exec timeout 300 ngspice -p $deck.sp <$deck.cmd >[file join $cases $deck.out] 2>@1
}

# GARBLED COPY
# The first 'final' figure of the inverter run gets a letter in its mantissa.
set channel [open [file join $cases inverter.out]]
fconfigure $channel -translation lf
set text [read $channel]
close $channel
if {![regsub -line {^(final +=  [0-9.]+)[0-9](e[-+][0-9]+)$} $text {\1l\2} text]} {
    error "no final figure to garble in inverter.out"
}
set channel [open [file join $cases garbled.out] w]
fconfigure $channel -translation lf
puts -nonewline $channel $text
close $channel
