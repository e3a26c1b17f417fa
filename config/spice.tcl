# The sign-off runs use trtol=0.15 by default, and so do we: with it a
# 50 ps largest step gives the delays, slews and supply charge of a 2 ps
# step within 0.02 ps and 0.2 % on sg13g2_dfrbp_1, where trtol=7 with a
# 20 ps step left the fastest slew 1.5 ps (10 %) off.
set options "method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16 trtol=0.15"
set maxstep 50e-12     ;# s, largest transient step
set jobs 2             ;# ngspice processes at once, one per core
