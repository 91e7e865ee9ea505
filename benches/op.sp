* op: VREF, ibias and supply current

* set a 10 us ramp and a 30 mV, 1 MHz square ripple from 120 us
.param tramp = 10u
.param ripple = 30m
.param droop = 0
.param tdroop = 1
.param trip = 120u
.param enoff = 1
.param enon = 2
.param fclk = 1meg
.param cload = 0

.include ../benches/startup.inc
.tran 20n 240u 0 0.5u uic
.control
set num_threads=1
run

* average over 180 to 240 us, well after ready
* VREF's DC value is read at vraw, the output filter's input: the filter (Rf Cf, about 1 ms) still
* carries the start's last millivolt at 240 us, and no DC current flows in Rf but the leakage into
* vref (vraw is 0.06 / 0.02 / 0.22 mV above vref at tt / ss / ff in an .op, doc/measurements.md).
meas tran vref_avg avg v(xf.xo.vraw) from=180u to=240u
meas tran vpin_avg avg v(vref) from=180u to=240u
meas tran idd_avg avg i(vsup) from=180u to=240u
meas tran ibias_avg avg i(v.xload.vli) from=180u to=240u

* print the figures and whether ready was high
meas tran ready_v find v(ready) at=180u
let vdd_final = vecmax(v(vdd))
let vref_mv = vref_avg * 1000
let vref_pin_mv = vpin_avg * 1000
let idd_ua = -idd_avg * 1e6
let ibias_na = ibias_avg * 1e9
let ready_ok = ready_v gt 0.5 * vdd_final
echo "vref_mv = $&vref_mv"
echo "vref_pin_mv = $&vref_pin_mv"
echo "idd_ua = $&idd_ua"
echo "ibias_na = $&ibias_na"
echo "ready_ok = $&ready_ok"
.endc
.end
