set device_tolerance 1e-6   ;# relative, per model

# The RC netlist carries the C-only netlist's own capacitors, so only the
# printed rounding separates the two totals of a net. Magic's raw
# extresist output misses by -34 % to +39 % per net on sg13g2_dfrbp_1,
# which is why the extraction step assembles the RC capacitors itself.
set capacitance_tolerance 0.01   ;# relative, per LVS net
