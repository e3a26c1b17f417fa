* aborting trial deck
vin in 0 pwl(0 0 200p 0 '200p+1e-22' 1.2)
r1 in x 1k
c1 x 0 1f
* Once x passes 0.6 V the output has no consistent value, so the step
* shrinks until ngspice aborts with timestep too small.
bout out 0 v = v(x) > 0.6 ? (v(out) > 0.6 ? 0 : 1.2) : 0
rl out 0 1k
.end
