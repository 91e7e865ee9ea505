* stab: loop gain at gate

.include ../spice/fouref.spice
.include ../benches/fixture.inc

* Run with fast_high = 1 (fixture.inc) for the loop during the pre-charge, when the copies' gates load `gate`.

* probe the loop at gate with a voltage and a current injection (Tian's method), which breaks nothing at DC
.param vi = 1
.param ii = 0
.subckt fouref_probed vdd vss vref ibias pd dis por fast trim0 trim1 trim2
XO vdd vss vref ibias pd dis por fast trim0 trim1 trim2 oa g fouref_open
vprb g oa dc 0 ac {vi}
iprb vss g dc 0 ac {ii}
.ends fouref_probed

xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref_probed
* start the probe's oa side with gate (fixture.inc sets the rest)
.nodeset v(xf.oa)={vdd - 0.675}
.control
set num_threads=1
op

* check the operating point
let vr = v(vref)
let idd = -i(vsup)
let vr_mv = vr * 1000
let idd_ua = idd * 1e6
let fast_mv = v(fast) * 1000
echo "op_vref_mv = $&vr_mv"
echo "op_idd_ua = $&idd_ua"
echo "op_fast_mv = $&fast_mv"
let alive = (vr gt 0.45) and (vr lt 0.55) and (idd gt 3e-6)
set live = 0
if alive
  set live = 1
end

* inject voltage, then current
alterparam vi = 1
alterparam ii = 0
reset
ac dec 40 10 100meg
let bv = v(xf.g)
let av = -i(v.xf.vprb)
alterparam vi = 0
alterparam ii = 1
reset
ac dec 40 10 100meg
let dv = v(xf.g)
let cv = -i(v.xf.vprb)

* combine the two runs into the return ratio T (doc/measurements.md)
let bb = ac1.bv
let aa = ac1.av
let tl = (2 * (bb * cv - aa * dv) + bb - cv) / (2 * (aa * dv - bb * cv) + 1 + cv - bb)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
set wr_singlescale
set wr_vecnames
wrdata stab.dat tdb tph

* read the crossover, phase margin and gain margin
meas ac fu when tdb=0 fall=1
meas ac ph_u find tph at=fu
let pm = 180 + ph_u
let fu_k = fu / 1000
meas ac dc_gain find tdb at=10
let f180 = -1
let g180 = 1
meas ac f180 when tph=-180 cross=1
if f180 gt 0
  meas ac g180 find tdb at=f180
end
let gm = -g180

* print only at a live operating point
if $live = 1
  echo "pm_deg = $&pm"
  echo "fu_khz = $&fu_k"
  if f180 gt 0
    echo "gm_db = $&gm"
  else
    echo "gm: the phase stays above -180 deg up to 100 MHz (no gain margin figure)"
  end
  echo "dc_loop_gain_db = $&dc_gain"
else
  echo "stab: not alive at the operating point (see op_vref_mv, op_idd_ua): no figure"
end
.endc
.end
