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

* loosen reltol to 1e-3
* The 1 MHz ripple's edges set the steps here. VREF moved by -0.03 mV against 1e-4 at tt, and the run
* took a fifth less time (doc/records/ci_time.md).
.option reltol=1e-3

* run 1 us past the window, so that its end lies inside the record
.tran 20n 201u 0 0.5u uic
.control
set num_threads=1

* keep trtol at 7
* ngspice lowers it to 1 for the whole circuit when XSPICE devices are present. Here they are
* the sequencer's bridges, whose edges are breakpoints anyway (doc/measurements.md).
set xtrtol=7
run

* average over 180 to 200 us, well after ready
* VREF's DC value is read at vraw, the output filter's input: the filter (Rf Cf, about 1 ms) still
* carries the start's last millivolt at 200 us, and no DC current flows in Rf but the leakage into
* vref (vraw is 0.06 / 0.02 / 0.22 mV above vref at tt / ss / ff in an .op, doc/measurements.md).
* Take each mean from the running integral. On this deck at tt, meas avg read vraw 0.07 mV above the
* trapezoidal mean of the written record over the same window.
let vraw_int = integ(v(xf.xo.vraw))
let vpin_int = integ(v(vref))
let idd_int = integ(i(vsup))
let ibias_int = integ(i(v.xload.vli))
meas tran vraw_0 find vraw_int at=180u
meas tran vraw_1 find vraw_int at=200u
meas tran vpin_0 find vpin_int at=180u
meas tran vpin_1 find vpin_int at=200u
meas tran idd_0 find idd_int at=180u
meas tran idd_1 find idd_int at=200u
meas tran ibias_0 find ibias_int at=180u
meas tran ibias_1 find ibias_int at=200u
let window = 20u
let vref_avg = (vraw_1 - vraw_0) / window
let vpin_avg = (vpin_1 - vpin_0) / window
let idd_avg = (idd_1 - idd_0) / window
let ibias_avg = (ibias_1 - ibias_0) / window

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
