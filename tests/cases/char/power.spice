* A made-up stand-in for sg13g2_dfrbp_1 of plain capacitors and resistors,
* so its input capacitance, supply energy and leakage are known by hand.
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
CCLK CLK VSS 3f
CD D VSS 2f
CRESET_B RESET_B VDD 5f
RSUPPLY VDD VSS 1meg
RD D VSS 10meg
RQ Q VSS 1meg
RQ_N Q_N VSS 1meg
.ends
