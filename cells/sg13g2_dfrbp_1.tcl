# Read from the kit's transistor netlist: CLK drives the inverter pair
# clkneg/clkpos, D enters the master through Db, RESET_B pulls Db, net6,
# net2 and net8 so both latches clear, and Q and Q_N are inverters off net5.
set group ff
set ports {Q Q_N CLK D RESET_B VDD VSS}

set pins {
    CLK     {direction input clock true}
    D       {direction input nextstate_type data}
    RESET_B {direction input}
    Q       {direction output function IQ}
    Q_N     {direction output function IQN}
}
set ff {state IQ inverse IQN clocked_on CLK next_state D clear !RESET_B}

# ROLES
set clock CLK
set data D
set clear RESET_B
set outputs {Q Q_N}

# REST STATES
# The slave stores a_1583_191 (net5, which Q follows) and the master
# a_298_337 (net6, the inverse of Q). Both nets of each loop are held.
set rest {
    0 {stands {clock stopped low} nets {a_1583_191 1 a_1840_334 0}}
    1 {stands {clock stopped high} nets {a_298_337 0 a_324_432 1}}
}

# ARCS
# A passing removal trial leaves Q at its rail with no edge to push out,
# so its search is a bisection.
set arcs {
    {pin Q   related CLK     type rising_edge sense non_unate}
    {pin Q_N related CLK     type rising_edge sense non_unate}
    {pin Q   related RESET_B type clear  sense positive_unate sides {CLK D}}
    {pin Q_N related RESET_B type preset sense negative_unate sides {CLK D}}
    {pin D       related CLK type setup_rising    rule flipflop}
    {pin D       related CLK type hold_rising     rule flipflop}
    {pin RESET_B related CLK type recovery_rising rule flipflop}
    {pin RESET_B related CLK type removal_rising  rule removal search bisection}
    {pin CLK     related CLK type min_pulse_width levels {high low} rule flipflop}
    {pin RESET_B related RESET_B type min_pulse_width levels {low} rule removal sides {CLK D}}
}

# LEAKAGE STATES
# RESET_B low forces the stored 0, so only eight of the sixteen remain.
set states {
    {CLK 0 D 0 RESET_B 0 IQ 0} {CLK 0 D 1 RESET_B 0 IQ 0}
    {CLK 1 D 0 RESET_B 0 IQ 0} {CLK 1 D 1 RESET_B 0 IQ 0}
    {CLK 0 D 0 RESET_B 1 IQ 0} {CLK 0 D 0 RESET_B 1 IQ 1}
    {CLK 0 D 1 RESET_B 1 IQ 0} {CLK 0 D 1 RESET_B 1 IQ 1}
    {CLK 1 D 0 RESET_B 1 IQ 0} {CLK 1 D 0 RESET_B 1 IQ 1}
    {CLK 1 D 1 RESET_B 1 IQ 0} {CLK 1 D 1 RESET_B 1 IQ 1}
}
