# Read from the kit's transistor netlist: SCE and its inverter SCEb steer
# an AOI mux onto Db, which is !D while SCE is low and !SCD while it is
# high. CLK drives CLKb/CLKbb; the master DbLatchM and pre_q of the slave
# are each !SET_B | (!in & RESET_B), so a low SET_B forces a stored 1
# over a low RESET_B. Q is a buffer off pre_q and Q_N an inverter.
set group ff
set like sg13g2_dfrbp_1   ;# index vectors start from its kept ones
set ports {Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS}

set pins {
    CLK     {direction input clock true}
    D       {direction input nextstate_type data}
    RESET_B {direction input}
    SCD     {direction input nextstate_type scan_in}
    SCE     {direction input nextstate_type scan_enable}
    SET_B   {direction input}
    Q       {direction output function IQ}
    Q_N     {direction output function IQN}
}
set ff {state IQ inverse IQN clocked_on CLK next_state {(D&!SCE)|(SCD&SCE)} clear !RESET_B
    preset !SET_B clear_preset_var1 H clear_preset_var2 L}

# ROLES
set clock CLK
set data D
set clear RESET_B
set preset SET_B
set outputs {Q Q_N}
set held {SCE 0 SCD 0 SET_B 1}

# REST STATES
# The slave stores pre_q (a_2128_482) against DbbLatch2 (a_1962_460),
# the master DbbTG (a_1179_136) against a_1339_271. With CLK high the open
# slave's nets are held with the master's, because the master's alone did
# not decide its operating point.
set rest {
    0 {stands {clock stopped low} nets {a_2128_482 1 a_1962_460 0}}
    1 {stands {clock stopped high} nets {a_1179_136 0 a_1339_271 1 a_1962_460 0 a_2128_482 1}}
}

# Further data views: SCD reaches the master with SCE high, and SCE moves
# the mux between D and SCD where they differ. The mux moves the same way
# as SCE with D low and SCD high, and the other way round with D high and
# SCD low; each SCE entry is the larger of the two.
set views {
    SCD    {pin SCD held {SCE 1 D 0}}
    SCE_D0 {pin SCE held {D 0 SCD 1}}
    SCE_D1 {pin SCE held {D 1 SCD 0} inverted 1}
}

# ARCS
# SET_B and RESET_B low together hold Q at 1. SET_B released first lets
# RESET_B pull Q to 0, which must be done, with SET_B to Q at most 10 %
# late, before RESET_B rises; released after RESET_B, Q must stay at 1.
set arcs {
    {pin Q   related CLK     type rising_edge sense non_unate}
    {pin Q_N related CLK     type rising_edge sense non_unate}
    {pin Q   related RESET_B type clear  sense positive_unate sides {CLK D}}
    {pin Q_N related RESET_B type preset sense negative_unate sides {CLK D}}
    {pin Q   related SET_B   type preset sense negative_unate sides {CLK D}}
    {pin Q_N related SET_B   type clear  sense positive_unate sides {CLK D}}
    {pin D       related CLK type setup_rising    rule flipflop}
    {pin D       related CLK type hold_rising     rule flipflop}
    {pin SCD     related CLK type setup_rising    rule flipflop}
    {pin SCD     related CLK type hold_rising     rule flipflop}
    {pin SCE     related CLK type setup_rising    rule flipflop}
    {pin SCE     related CLK type hold_rising     rule flipflop}
    {pin RESET_B related CLK type recovery_rising rule flipflop}
    {pin RESET_B related CLK type removal_rising  rule removal search bisection}
    {pin SET_B   related CLK type recovery_rising rule flipflop}
    {pin SET_B   related CLK type removal_rising  rule removal search bisection}
    {pin SET_B   related RESET_B type non_seq_setup_rising rule latch_setup search bisection}
    {pin SET_B   related RESET_B type non_seq_hold_rising  rule removal search bisection}
    {pin CLK     related CLK type min_pulse_width levels {high low} rule flipflop}
    {pin RESET_B related RESET_B type min_pulse_width levels {low} rule removal sides {CLK D}}
    {pin SET_B   related SET_B   type min_pulse_width levels {low} rule removal sides {CLK D}}
}

# QUIET STATES
# SCD moves nothing while SCE is low, SCE nothing while D equals SCD, and
# a falling SET_B nothing while 1 is stored.
set quiet {
    SCD   {{CLK 0 D 0 SCE 0 IQ 0} {CLK 0 D 1 SCE 0 IQ 1} {CLK 1 D 0 SCE 0 IQ 0} {CLK 1 D 1 SCE 0 IQ 1}}
    SCE   {{CLK 0 D 0 SCD 0 IQ 0} {CLK 0 D 1 SCD 1 IQ 1} {CLK 1 D 0 SCD 0 IQ 0} {CLK 1 D 1 SCD 1 IQ 1}}
    SET_B {{CLK 0 D 0 IQ 1} {CLK 0 D 1 IQ 1} {CLK 1 D 0 IQ 1} {CLK 1 D 1 IQ 1}}
}

# LEAKAGE STATES
# A low SET_B forces the stored 1 and a low RESET_B alone the stored 0.
set states {
    {CLK 0 D 0 SCE 0 SCD 0 IQ 0} {CLK 0 D 0 SCE 0 SCD 0 IQ 1}
    {CLK 0 D 1 SCE 0 SCD 0 IQ 0} {CLK 0 D 1 SCE 0 SCD 0 IQ 1}
    {CLK 1 D 0 SCE 0 SCD 0 IQ 0} {CLK 1 D 0 SCE 0 SCD 0 IQ 1}
    {CLK 1 D 1 SCE 0 SCD 0 IQ 0} {CLK 1 D 1 SCE 0 SCD 0 IQ 1}
    {CLK 0 D 0 SCE 1 SCD 1 IQ 0} {CLK 0 D 0 SCE 1 SCD 1 IQ 1}
    {CLK 1 D 0 SCE 1 SCD 1 IQ 0} {CLK 1 D 0 SCE 1 SCD 1 IQ 1}
    {CLK 0 D 0 RESET_B 0 IQ 0} {CLK 1 D 1 RESET_B 0 IQ 0}
    {CLK 0 D 0 SET_B 0 IQ 1} {CLK 1 D 1 SET_B 0 IQ 1}
    {CLK 0 D 0 RESET_B 0 SET_B 0 IQ 1}
}
