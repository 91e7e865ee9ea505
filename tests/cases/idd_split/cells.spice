* cells of the case
.subckt pair vdd low
XQ vdd vdd low 0 sg13_lv_nmos w=1u l=1u
.ends pair
