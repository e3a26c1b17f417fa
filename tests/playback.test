source [file join [file dirname [info script]] helpers.tcl]

# BOUND
# 2 % of the RC netlist's figure, or 1 ps where that is more: at 0.1 ns
# the bound is 2 ps, at 0.02 ns it is 1 ps.
proc judged {entries} {
    lmap miss [alcorn::playback::misses $entries] {lindex $miss 0}
}

test bound-1 {just inside and just outside 2 %, high and low} -body {
    judged {{a 0.1019 0.1} {b 0.1021 0.1} {c 0.0981 0.1} {d 0.0979 0.1}}
} -result {b d}

test bound-2 {just inside and just outside 1 ps, high and low} -body {
    judged {{a 0.0209 0.02} {b 0.0211 0.02} {c 0.0191 0.02} {d 0.0189 0.02}}
} -result {b d}

test bound-3 {a miss keeps its figures and its share of the bound} -body {
    lassign [lindex [alcorn::playback::misses {{b 0.1021 0.1}}] 0] label reduced reference ratio
    list $label $reduced $reference [format %.4f $ratio]
} -result {b 0.1021 0.1 1.0500}

test worst-1 {the worst entry first in the list} -body {
    lindex [alcorn::verify::worst {{a 0.1015 0.1} {b 0.0203 0.02}} 0.02 0.001 "playback figure"] 0
} -result a

test worst-2 {the worst entry last in the list} -body {
    lindex [alcorn::verify::worst {{b 0.0203 0.02} {a 0.1015 0.1}} 0.02 0.001 "playback figure"] 0
} -result a

test worst-3 {a figure that is not a number fails by name} -body {
    flowerror {alcorn::playback::misses {{a nan? 0.1}}}
} -result {playback figure a: 'nan?' is not a number}

test worst-4 {no figures fail} -body {
    flowerror {alcorn::verify::worst {} 0.02 0.001 "playback figure"}
} -result {playback figures: no entries to judge}

# PAIRS
test pairs-1 {figures paired by label, reduced first} -body {
    alcorn::playback::pairs {x 1.0 y 2.0} {y 2.1 x 1.1} "tau 0.1p"
} -result {{x 1.1 1.0} {y 2.1 2.0}}

test pairs-2 {a figure missing from the reduced netlist's set fails} -body {
    flowerror {alcorn::playback::pairs {x 1.0 y 2.0} {x 1.1} "tau 0.1p"}
} -result {playback tau 0.1p: figures differ in kind (missing: y; extra: )}

test pairs-3 {an extra figure fails} -body {
    flowerror {alcorn::playback::pairs {x 1.0} {x 1.1 z 3.0} "tau 0.1p"}
} -result {playback tau 0.1p: figures differ in kind (missing: ; extra: z)}

rename judged {}
cleanupTests
