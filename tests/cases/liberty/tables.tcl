# HAND-WRITTEN TABLES
# A 2 by 2 grid. Every table starts with its own value, so a table that
# lands in the wrong group shows up by its first entry (ns, pF, pJ, pW).
proc square {first} {
    list [list $first [expr {$first + 0.001}]] [list [expr {$first + 0.002}] [expr {$first + 0.003}]]
}

proc results {{capacitance {CLK {rise 0.0045 fall 0.0046} D {rise 0.0031 fall 0.003} RESET_B {rise 0.006 fall 0.0062}}}} {
    set slews {0.0186 0.5}
    set grids [dict create delay [list $slews {0.001 0.3}] passive [list $slews]]
    set clock {}
    foreach {name first} {d_Q_rise 0.61 d_Q_fall 0.62 d_Q_N_rise 0.63 d_Q_N_fall 0.64
            t_Q_rise 0.71 t_Q_fall 0.72 t_Q_N_rise 0.73 t_Q_N_fall 0.74
            e_Q_rise 0.0101 e_Q_fall 0.0102 e_Q_N_rise 0.0103 e_Q_N_fall 0.0104} {
        dict set clock $name [square $first]
    }
    set clear {}
    foreach {name first} {d_Q_fall 0.81 t_Q_fall 0.91 e_Q_fall 0.0201 d_Q_N_rise 0.82 t_Q_N_rise 0.92 e_Q_N_rise 0.0202} {
        dict set clear $name [square $first]
    }
    set constraint {}
    foreach {name first} {setup_rise 0.11 setup_fall 0.12 hold_rise 0.21 hold_fall 0.22 recovery_rise 0.31 removal_rise 0.41} {
        dict set grids $name [list $slews $slews]
        dict set constraint $name [square $first]
    }
    set pulse [dict create CLK_high [list $slews {0.51 0.6}] CLK_low [list $slews {0.52 0.6}] RESET_B_low [list $slews {0.53 0.6}]]
    set passive {}
    foreach pin {CLK D RESET_B} {
        foreach state [alcorn::power::quiet $::cell $pin] {
            dict set passive $pin energy $state {rise {0.0301 0.031} fall {0.0302 0.031}}
        }
        dict set passive $pin capacitance [dict get $capacitance $pin]
    }
    set leakage {}
    set value 1000.0
    foreach state [dict get $::cell states] {
        lappend leakage $state $value
        set value [expr {$value + 1000.0}]
    }
    dict create cell sg13g2_dfrbp_1 corner typ_1p50V_25C vdd 1.50 temp 25 grids $grids \
        sides {Q {{CLK 1 D 0}} Q_N {{CLK 1 D 0}}} clock $clock clear $clear constraint $constraint \
        pulse $pulse passive $passive leakage $leakage
}

