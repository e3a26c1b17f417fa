# Read from the kit's transistor netlist: GATE drives the inverter pair
# GATE_B/GATE_BB, D enters as Db through a clocked inverter onto qint
# while GATE is high, a second clocked inverter holds qint through qint_b
# while GATE is low, and Q is an inverter off qint_b, so Q follows D.
set group latch
set like sg13g2_dfrbp_1   ;# index vectors start from its kept ones, crowded at small slews
set ports {Q D GATE VDD VSS}

set pins {
    GATE {direction input clock true}
    D    {direction input}
    Q    {direction output function IQ}
}
set latch {state IQ inverse IQN enable GATE data_in D}

# ROLES
set clock GATE
set data D
set clear {}
set outputs {Q}

# REST STATES
# The latch stores qint (a_626_193), and a_423_370 closes its loop.
set rest {
    0 {stands {latch held closed} nets {a_626_193 1 a_423_370 0}}
    1 {stands {latch held open} nets {}}
}

# ARCS
# The closing edge is GATE falling. Q holds its rail through a passing
# hold trial, so that search is a bisection; the setup's reference delay
# is D to Q with D well inside the transparent phase.
set arcs {
    {pin Q    related D    type combinational sense positive_unate}
    {pin Q    related GATE type rising_edge   sense non_unate}
    {pin D    related GATE type setup_falling rule latch_setup}
    {pin D    related GATE type hold_falling  rule latch_hold search bisection}
    {pin GATE related GATE type min_pulse_width levels {high} rule flipflop}
}

# LEAKAGE STATES
# With GATE high the stored value is D.
set states {
    {GATE 0 D 0 IQ 0} {GATE 0 D 0 IQ 1} {GATE 0 D 1 IQ 0} {GATE 0 D 1 IQ 1}
    {GATE 1 D 0 IQ 0} {GATE 1 D 1 IQ 1}
}
