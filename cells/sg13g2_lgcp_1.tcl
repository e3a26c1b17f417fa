# Read from the kit's transistor netlist: CLK drives the inverter pair
# CLKB/CLKBB, GATE enters net1 through a clocked inverter while CLK is
# low, a second clocked inverter holds net1 through int_GATE while CLK is
# high, and GCLK is CLK NAND int_GATE (net3) inverted, so GCLK is CLK AND
# the GATE value latched while CLK was low.
set group clockgate
set like sg13g2_dfrbp_1   ;# index vectors start from its kept ones, crowded at small slews
set ports {GCLK CLK GATE VDD VSS}

set pins {
    CLK  {direction input clock true clock_gate_clock_pin true}
    GATE {direction input clock_gate_enable_pin true}
    GCLK {direction output state_function {CLK & int_GATE} clock_gate_out_pin true}
}
set clockgate {kind latch_posedge internal int_GATE inputs {CLK GATE}
    table {L L : - : L, L H : - : H, H - : - : N}}

# ROLES
set clock CLK
set data GATE
set clear {}
set outputs {GCLK}

# REST STATES
# The latch stores net1 (a_134_80), the inverse of int_GATE, and
# a_66_116 closes its loop.
set rest {
    0 {stands {clock stopped low, latch open} nets {}}
    1 {stands {clock stopped high, latch closed} nets {a_134_80 0 a_66_116 1}}
}

# ARCS
# GATE's setup and hold decide whether GCLK gives its pulse; a trial that
# asks for no pulse has no edge to push out, so every search is a
# bisection. A high CLK pulse must come out whole on GCLK with GATE high,
# and a low one must let a new GATE in before CLK rises again.
set arcs {
    {pin GCLK related CLK type combinational sense positive_unate}
    {pin GATE related CLK type setup_rising rule clockgate search bisection}
    {pin GATE related CLK type hold_rising  rule clockgate search bisection}
    {pin CLK  related CLK type min_pulse_width levels {high low} rule flipflop}
}

# LEAKAGE STATES
# IQ is int_GATE, which follows GATE while CLK is low.
set states {
    {CLK 0 GATE 0 IQ 0} {CLK 0 GATE 1 IQ 1}
    {CLK 1 GATE 0 IQ 0} {CLK 1 GATE 0 IQ 1} {CLK 1 GATE 1 IQ 0} {CLK 1 GATE 1 IQ 1}
}
