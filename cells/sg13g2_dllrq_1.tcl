# Read from the kit's transistor netlist: GATE_N drives the inverter pair
# gnb/gnbb, D enters as Db through a clocked inverter onto qint while
# GATE_N is low, a second clocked inverter holds qint while GATE_N is
# high, qint_b is qint NAND RESET_B, and Q is an inverter off qint_b. A
# low RESET_B forces Q low, and the closed latch then keeps 0.
set group latch
set like sg13g2_dfrbp_1   ;# index vectors start from its kept ones, crowded at small slews
set ports {Q D GATE_N RESET_B VDD VSS}

set pins {
    GATE_N  {direction input clock true}
    D       {direction input}
    RESET_B {direction input}
    Q       {direction output function IQ}
}
set latch {state IQ inverse IQN enable !GATE_N data_in D clear !RESET_B}

# ROLES
set clock GATE_N
set opening fall   ;# the enable's edge that opens the latch
set data D
set clear RESET_B
set outputs {Q}

# REST STATES
# The latch stores qint (a_701_414), and a_957_428 closes its loop.
set rest {
    0 {stands {latch held open} nets {}}
    1 {stands {latch held closed} nets {a_701_414 1 a_957_428 0}}
}

# ARCS
# Released in the open latch with D high, RESET_B lets Q rise (the
# preset-type arc). The closing edge is GATE_N rising. RESET_B released before it lets Q
# take D, which gives the recovery its reference delay; released after
# it, Q stays 0, so the removal is judged on that rail by bisection. A
# low GATE_N pulse must pass D to Q; a low RESET_B pulse must clear the
# closed latch for good.
set arcs {
    {pin Q       related D       type combinational sense positive_unate}
    {pin Q       related GATE_N  type falling_edge  sense non_unate}
    {pin Q       related RESET_B type clear         sense positive_unate sides {GATE_N D}}
    {pin Q       related RESET_B type preset        sense positive_unate}
    {pin D       related GATE_N  type setup_rising    rule latch_setup}
    {pin D       related GATE_N  type hold_rising     rule latch_hold search bisection}
    {pin RESET_B related GATE_N  type recovery_rising rule latch_setup}
    {pin RESET_B related GATE_N  type removal_rising  rule latch_hold search bisection}
    {pin GATE_N  related GATE_N  type min_pulse_width levels {low} rule flipflop}
    {pin RESET_B related RESET_B type min_pulse_width levels {low} rule removal}
}

# LEAKAGE STATES
# A low RESET_B forces the stored 0; an open latch stores D.
set states {
    {GATE_N 1 D 0 RESET_B 1 IQ 0} {GATE_N 1 D 0 RESET_B 1 IQ 1}
    {GATE_N 1 D 1 RESET_B 1 IQ 0} {GATE_N 1 D 1 RESET_B 1 IQ 1}
    {GATE_N 0 D 0 RESET_B 1 IQ 0} {GATE_N 0 D 1 RESET_B 1 IQ 1}
    {GATE_N 0 D 0 RESET_B 0 IQ 0} {GATE_N 0 D 1 RESET_B 0 IQ 0}
    {GATE_N 1 D 0 RESET_B 0 IQ 0} {GATE_N 1 D 1 RESET_B 0 IQ 0}
}
