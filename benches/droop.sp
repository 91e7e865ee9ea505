* droop: the core against a lost state (design review finding 5), a recorded run outside CI (make droop)
* The whole circuit with its sequencer as in benches/startup.inc (10 us ramp, CS charged), with the
* op-amp's input offset forced by +1 mV and then by -1 mV (delvto of the input device on the inp side,
* altered in place), and a 100 mV, 20 us droop of the rail at 150 us, after ready (~88 us).
* For each sign it prints vraw (I R3, before the filter) and VREF at 149 us (before the droop) and at
* 300 us (130 us after it), and alive_p / alive_n = 1 if vraw is back within 2 mV of its value before the
* droop and the supply current is at least 3 uA at 300 us.
.param tramp = 10u
.param ripple = 0
.param trip = 1
.param droop = 0.1
.param tdroop = 150u
.include ../benches/startup.inc
.tran 20n 300u 0 0.5u uic
.control
set num_threads=1
alter @n.xf.xo.xc.xoa.xm2.nsg13_lv_pmos[delvto] = 1m
run
meas tran vraw_pre find v(xf.xo.vraw) at=149u
meas tran vraw_end find v(xf.xo.vraw) at=300u
meas tran vref_pre find v(vref) at=149u
meas tran vref_end find v(vref) at=300u
meas tran i_end find i(vsup) at=300u
let alive_p = (abs(vraw_end - vraw_pre) lt 2m) and (-i_end gt 3u)
let vraw_pre_p_mv = vraw_pre * 1000
let vraw_end_p_mv = vraw_end * 1000
let vref_pre_p_mv = vref_pre * 1000
let vref_end_p_mv = vref_end * 1000
echo "vraw_pre_p_mv = $&vraw_pre_p_mv"
echo "vraw_end_p_mv = $&vraw_end_p_mv"
echo "vref_pre_p_mv = $&vref_pre_p_mv"
echo "vref_end_p_mv = $&vref_end_p_mv"
echo "alive_p = $&alive_p"
reset
alter @n.xf.xo.xc.xoa.xm2.nsg13_lv_pmos[delvto] = -1m
run
meas tran vraw_pre2 find v(xf.xo.vraw) at=149u
meas tran vraw_end2 find v(xf.xo.vraw) at=300u
meas tran vref_pre2 find v(vref) at=149u
meas tran vref_end2 find v(vref) at=300u
meas tran i_end2 find i(vsup) at=300u
let alive_n = (abs(vraw_end2 - vraw_pre2) lt 2m) and (-i_end2 gt 3u)
let vraw_pre_n_mv = vraw_pre2 * 1000
let vraw_end_n_mv = vraw_end2 * 1000
let vref_pre_n_mv = vref_pre2 * 1000
let vref_end_n_mv = vref_end2 * 1000
echo "vraw_pre_n_mv = $&vraw_pre_n_mv"
echo "vraw_end_n_mv = $&vraw_end_n_mv"
echo "vref_pre_n_mv = $&vref_pre_n_mv"
echo "vref_end_n_mv = $&vref_end_n_mv"
echo "alive_n = $&alive_n"
.endc
.end
