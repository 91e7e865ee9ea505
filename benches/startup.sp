* startup: VREF start-up from 0 V

* set the ramp (10 us, or 1 ms from the row) and run 300 us past the final rail
.param tramp = 10u
.param tsettle = 300u
.param ripple = 0
.param droop = 0
.param tdroop = 1
.param trip = 1
.param enoff = 1
.param enon = 2
.param fclk = 1meg
.param cload = 0

.include ../benches/startup.inc

* loosen the charge tolerance
* At ff with the 1 ms ramp and the clock at 1.2 MHz, 3 of 8 mismatch samples stopped with "timestep too
* small" in an npn13G2 unit as pd fell (763.8 us, schematic). chgtol = 1e-13 C leaves the truncation
* control to the larger charges there and gave the same VREF to 1 uV in the runs that passed both ways;
* xmu, gear, Sparse and 0.1 us steps did not help (doc/failures.md).
.option chgtol=1e-13

* take steps of up to 2 us
* The clock's and the rail's edges are breakpoints that cut the step anyway, so only the 1 ms ramp
* and the record after the clock stops take the longer steps (doc/records/ci_time.md).
.tran 20n {1u + tramp + tsettle} 0 2u uic
.control
set num_threads=1

* keep trtol at 7
* ngspice lowers it to 1 for the whole circuit when XSPICE devices are present. Here they are
* the sequencer's bridges, whose edges are breakpoints anyway (doc/measurements.md).
set xtrtol=7
run

* read VREF 0.2 us before fast falls
let half = 0.5 * vecmax(v(vdd))
meas tran t_rel when v(fast)=$&half fall=1
let t_pre = t_rel - 0.2u
meas tran v_pre find v(vref) at=$&t_pre
let vref_release_mv = v_pre * 1000
let t_release_us = t_rel * 1e6
echo "vref_release_mv = $&vref_release_mv"
echo "t_release_us = $&t_release_us"

* record for scripts/settle.py
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vref) v(vdd) v(ready) v(xf.xo.vraw)
.endc
.end
