set options "method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16"
set maxstep 20e-12     ;# s, largest transient step
set jobs 2             ;# ngspice processes at once, one per core
