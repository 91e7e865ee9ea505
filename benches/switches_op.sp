* switches_op: POR pull on gate, extracted switches

* hold gate in its working range through 1 kohm, measuring what leaves it
vg gsrc 0 0.45
rg gsrc gm 1k
vgi gm gate 0

* hold b at its lowest live level (ff, 100 C), so that the restart sensor stays off
vb bsrc 0 0.43
rb bsrc b 10k

* park d1 at the load diode's level through a diode-like impedance
vd dsrc 0 0.28
rd dsrc d1 100k

* drive pd and por through 1 kohm
vpd pdsrc 0 0
rpd pdsrc pd 1k
vpor porsrc 0 {vdd}
rpor porsrc por 1k

* feed the block through 10 ohm
vsup vs 0 {vdd}
rsup vs vdd 10

xdut gate x1 d1 b pd por vdd 0 fouref_switches

.control
set num_threads=1

* por high: RP and MP pull gate
op
let ipor = i(vgi) / 1u
let vgate = v(gate) * 1000
echo "i_por_ua = $&ipor"
echo "v_gate_mv = $&vgate"

* por low: only leakage and the sensor leave gate
alter vpor dc = 0
op
let ilive = i(vgi) / 1n
echo "i_live_na = $&ilive"
.endc
.end
