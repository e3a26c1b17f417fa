set cthresh 0.01   ;# fF
set rthresh 1      ;# ohm
set halo 1         ;# um, sidewall coupling distance
set mode rc        ;# c writes the LVS and C-only netlists only
set tau {}         ;# s, one reduced netlist per value; none by default
