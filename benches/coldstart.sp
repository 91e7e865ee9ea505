* coldstart: start without POR

.include ../spice/fouref.spice
.include ../benches/loads.inc
.include ../benches/trim.inc

* ramp the rail through 10 ohm
vsup vs 0 pwl(0 0 10u {vdd})
rsup vs vdd 10

* release dis at 12 us and pd at 15 us, through 1 kohm
vdis dis_s 0 pwl(0 {vdd} 12u {vdd} 12.001u 0)
rdis dis_s dis 1k
vpd pd_s 0 pwl(0 {vdd} 15u {vdd} 15.001u 0)
rpd pd_s pd 1k

* hold por and fast at 0, so that only the start-up sensor can start the core
vctl ctl 0 0
rpor ctl por 1k
rfast ctl fast 1k

* place the circuit and its loads, CS charged
xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref
xload vdd vref ibias ldo_load
.ic v(xf.xo.xb.k)={vdd}

* set the solver as for the other whole-circuit transients, damp trap and take steps of at most 0.1 us
* The sensor's kicks drive the core through 1 to 3 collapses before it locks. There ngspice stopped with
* "timestep too small" in an npn13G2 unit in about 1 run in 50 with steps of up to 0.2 or 0.5 us, also
* with gear, with Sparse and with other tolerances. With xmu = 0.3 and 0.1 us, 95 runs of a test set
* finished alive (30 samples at tt, ss and ff, and five corners; doc/failures.md).
.include ../benches/transient.inc
.option xmu=0.3
.tran 20n 150u 0 0.1u uic
.control
set num_threads=1
run

* judge vraw, before the filter, because without the pre-charge vref takes the filter's time
meas tran v_end find v(xf.xo.vraw) at=150u
meas tran vr_end find v(vref) at=150u
meas tran i_end find i(vsup) at=150u
let vraw_mv = v_end * 1000
let vref_mv = vr_end * 1000
let idd_ua = -i_end * 1e6
let alive = (v_end gt 0.45) and (v_end lt 0.55) and (-i_end gt 3e-6)
echo "vraw_mv = $&vraw_mv"
echo "vref_mv = $&vref_mv"
echo "idd_ua = $&idd_ua"
echo "alive = $&alive"

* count vraw's dips below 0.45 V once it has first reached it, each a relaxation of the start
let above = v(xf.xo.vraw) gt 0.45
let n = length(above)
let before = above[0,n-2]
let after = above[1,n-1]
let falls = before and not after
let dips = mean(falls) * (n - 1)
echo "dips = $&dips"
.endc
.end
