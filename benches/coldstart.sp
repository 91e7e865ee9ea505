* coldstart: the core starts from zero current with por held at 0 (whole analog circuit, no sequencer)
* The rail ramps from 0 to {vdd} in 10 us through 10 ohm; dis is 1 until 12 us and pd 1 until 15 us (kit-like
* 1 ns edges through 1 kohm), por and fast stay 0. CS starts charged. Only the core's own start-up (the
* sensor on node b in fouref_switches) can take the core out of its zero-current state.
* Prints vraw_mv (I R3, before the output filter, whose 0.5 ms would need the pre-charge that this bench
* leaves off), vref_mv and idd_ua at 150 us, and alive = 1 if vraw is within 450..550 mV and the supply
* current at least 3 uA then, else 0 (the project's row start_nopor asks alive = 1 at every corner and
* sample).
.include ../spice/fouref.spice
.include ../benches/loads.inc
vsup vs 0 pwl(0 0 10u {vdd})
rsup vs vdd 10
vdis dis_s 0 pwl(0 {vdd} 12u {vdd} 12.001u 0)
rdis dis_s dis 1k
vpd pd_s 0 pwl(0 {vdd} 15u {vdd} 15.001u 0)
rpd pd_s pd 1k
vctl ctl 0 0
rpor ctl por 1k
rfast ctl fast 1k
xf vdd 0 vref ibias pd dis por fast fouref
xload vdd vref ibias ldo_load
.ic v(xf.xo.xb.k)={vdd}
.tran 20n 150u 0 0.5u uic
.control
set num_threads=1
run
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
.endc
.end
