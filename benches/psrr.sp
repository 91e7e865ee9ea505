* psrr: supply rejection of VREF

.include ../spice/fouref.spice
.include ../benches/fixture.inc

xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref
.control
set num_threads=1
op

* check the operating point
let vr = v(vref)
let idd = -i(vsup)
let vr_mv = vr * 1000
let idd_ua = idd * 1e6
let alive = (vr gt 0.45) and (vr lt 0.55) and (idd gt 3e-6)
echo "op_vref_mv = $&vr_mv"
echo "op_idd_ua = $&idd_ua"
set live = 0
if alive
  set live = 1
end

* sweep the rail's ac from 10 Hz to 10 MHz and take the rejection against the IP's own supply pin
alter vsup acmag = 1
ac dec 20 10 10meg
let rej = -db(v(vref) / v(vdd))
set wr_singlescale
set wr_vecnames
wrdata psrr.dat rej

* find the least rejection, and three spot values
meas ac psrr_min min rej from=10 to=10meg
meas ac psrr_at_1k find rej at=1k
meas ac psrr_at_100k find rej at=100k
meas ac psrr_at_5meg find rej at=5meg
if $live = 1
  echo "psrr_db = $&psrr_min"
  echo "psrr_1k_db = $&psrr_at_1k"
  echo "psrr_100k_db = $&psrr_at_100k"
  echo "psrr_5meg_db = $&psrr_at_5meg"
else
  echo "psrr: not alive at the operating point (see op_vref_mv, op_idd_ua): no figure"
end
.endc
.end
