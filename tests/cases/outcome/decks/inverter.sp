* inverter trial deck
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param tin=200p
vdd vdd 0 1.2
vin in 0 pwl(0 0 'tin' 0 'tin+20p' 1.2)
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn out in 0 0 sg13_lv_nmos w=0.74u l=0.13u
cl out 0 5f
.end
