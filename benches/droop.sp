* droop: VREF after a rail droop

* set a 10 us ramp and droop the rail by 100 mV for 20 us after ready
.param tramp = 10u
.param ripple = 0
.param trip = 1
.param droop = 0.1
.param tdroop = 175u
.param enoff = 1
.param enon = 2
.param fclk = 1meg
.param cload = 0
* force the op-amp's input offset (make droop takes +1 mV and -1 mV)
.param offset = 0
.param tend = {tdroop + 300u}
* Read the end's values 0.1 us before tend, because the run's last point can fall a rounding short of it.
.csparam tdroop_v={tdroop} tend_v={tend} tlast_v={tend - 0.1u} offset_v={offset}

.include ../benches/startup.inc
* take steps of up to 2 us
* The clock's and the rail's edges are breakpoints that cut the step anyway, so only the record after
* the clock stops takes the longer steps (doc/records/ci_time.md).
.tran 20n {tend} 0 2u uic
.control
set num_threads=1

* keep trtol at 7
* ngspice lowers it to 1 for the whole circuit when XSPICE devices are present. Here they are
* the sequencer's bridges, whose edges are breakpoints anyway (doc/measurements.md).
set xtrtol=7

* shift the inp-side input device
if offset_v ne 0
  alter @n.xf.xo.xc.xoa.xm2.nsg13_lv_pmos[delvto] = $&offset_v
end
run

* measure VREF before the droop and its extremes after it
meas tran vpre find v(vref) at=$&tdroop_v
meas tran vhigh max v(vref) from=$&tdroop_v to=$&tend_v
meas tran vlow min v(vref) from=$&tdroop_v to=$&tend_v
meas tran rdy find v(ready) at=$&tdroop_v
meas tran vraw_end find v(xf.xo.vraw) at=$&tlast_v
meas tran i_end find i(vsup) at=$&tlast_v

* require ready at the droop and a live core at the end
let vdd_final = vecmax(v(vdd))
let ready_ok = rdy gt 0.5 * vdd_final
let alive = (vraw_end gt 0.45) and (vraw_end lt 0.55) and (-i_end gt 3u)

* print both sides and the worst
let up = (vhigh - vpre) * 1000
let down = (vpre - vlow) * 1000
let worst = (up ge down) * up + (up lt down) * down
let vref_pre_mv = vpre * 1000
let vraw_end_mv = vraw_end * 1000
echo "vref_pre_mv = $&vref_pre_mv"
echo "vraw_end_mv = $&vraw_end_mv"
if ready_ok and alive
  echo "droop_up_mv = $&up"
  echo "droop_down_mv = $&down"
  echo "droop_mv = $&worst"
else
  echo "droop: ready low at the droop or core not alive at the end: no figure"
end
.endc
.end
