* pulse trial deck
.param width=300p level=1.2
* The unknown parameter is kept so the run records a Model issue warning.
.model wire r bogus=1
vin in 0 pwl(0 0 100p 0 120p 'level' '120p+width' 'level' '140p+width' 0)
r1 in out 10k wire
c1 out 0 10f
.end
