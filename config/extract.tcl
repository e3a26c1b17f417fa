set cthresh 0.01   ;# fF
set rthresh 1      ;# ohm
set halo 1         ;# um, sidewall coupling distance
