* reenable: VREF after en is toggled

* set a 10 us ramp and lower en from 175 us to 275 us, after the first start
.param tramp = 10u
.param ripple = 0
.param trip = 1
.param droop = 0
.param tdroop = 1
.param enoff = 175u
.param enon = 275u
.param fclk = 1meg
.param cload = 0

.csparam tpd0_v={(enoff + enon) / 2} tpd1_v={enon}

.include ../benches/startup.inc

* damp the trapezoidal rule
* With startup.inc's options alone the run stopped with "timestep too small" in an npn13G2 unit 4 ns
* after the clock edge at which pd and dis fall again (206.5 us). Tighter tolerances passed at tt but not
* at ff; gear, gmin = 1e-11 and trtol = 1 did not help (doc/failures.md). xmu = 0.3 mixes backward Euler
* into trap and damps its ringing.
.option xmu=0.3

* take steps of up to 2 us
* The clock's and the rail's edges are breakpoints that cut the step anyway, so only the ramp, the
* power-down and the record after the clock stops take the longer steps (doc/records/ci_time.md).
.tran 20n {enon + 250u} 0 2u uic
.control
set num_threads=1

* keep trtol at 7
* ngspice lowers it to 1 for the whole circuit when XSPICE devices are present. Here they are
* the sequencer's bridges, whose edges are breakpoints anyway (doc/measurements.md).
set xtrtol=7
run

* print the supply current in power-down, over the last half of en low
meas tran idd_pd_avg avg i(vsup) from=$&tpd0_v to=$&tpd1_v
let idd_pd_na = -idd_pd_avg * 1e9
echo "idd_pd_na = $&idd_pd_na"

* record for scripts/settle.py, which measures from en's last rise
set wr_singlescale
set wr_vecnames
wrdata reenable.dat v(vref) v(vdd) v(ready) v(en) v(xf.xo.vraw)
.endc
.end
