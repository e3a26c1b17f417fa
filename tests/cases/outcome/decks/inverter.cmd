tran 1p 1n
meas tran final find v(out) at=1n
meas tran vmin min v(out) from=0.5n to=1n
meas tran vmax max v(out) from=0.5n to=1n
meas tran delay trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1
let tlast = time[length(time)-1]
if tlast >= 0.999999n
echo settled = 1
end
echo @@end@@
alterparam tin=2n
reset
tran 1p 1n
meas tran final find v(out) at=1n
meas tran vmin min v(out) from=0.5n to=1n
meas tran vmax max v(out) from=0.5n to=1n
meas tran delay trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1
let tlast = time[length(time)-1]
if tlast >= 0.999999n
echo settled = 1
end
echo @@end@@
alterparam tin=200p
reset
tran 1p 1n
meas tran final find v(out) at=1n
meas tran vmin min v(out) from=0.5n to=1n
meas tran vmax max v(out) from=0.5n to=1n
meas tran delay trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1
let tlast = time[length(time)-1]
if tlast >= 1.5n
echo settled = 1
end
echo @@end@@
quit
