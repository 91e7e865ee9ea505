* idd_split case: two subcircuit levels, one device on vdd through a port
.lib /kit/cornerMOSlv.lib mos_tt
.include cells.spice
.subckt leaf top bottom g
XN1 top g bottom 0 sg13_lv_nmos w=1u l=0.13u
.ends leaf
vsup vs 0 dc 1.2
xb vdd 0 pair
rsup vs vdd 10
xa vdd 0 0 leaf
XP1 mid 0 vdd vdd sg13_lv_pmos w=2u l=0.13u
+ as=0.58p ad=0.58p
XP2 vdd 0 mid vdd sg13_lv_pmos w=2u l=0.13u
XN2 mid 0 0 0 sg13_lv_nmos w=1u l=0.13u
.control
op
.endc
.end
