* idd: supply current in operation and in power-down

.include ../spice/fouref.spice
.include ../benches/loads.inc
.include ../benches/trim.inc

* feed the rail through 10 ohm
vsup vs 0 dc {vdd}
rsup vs vdd 10

* hold the controls as the sequencer does, through 1 kohm
* Operation is READY (every control low) and power-down is the reset state with en low (pd high, the
* rest low). fast is low in both, so the T-switch is open in both.
vpd pdc 0 dc 0
vlow low 0 dc 0
rpd pdc pd 1k
rdis low dis 1k
rpor low por 1k
rfast low fast 1k

xload vdd vref ibias ldo_load
xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref

* shunt every node and start near the live state, as fixture.inc does
.option rshunt=1e15 pivtol=1e-18
.nodeset v(xf.xo.a)=0.5 v(xf.xo.b)=0.5 v(xf.xo.xc.xbg.q2)=0.43 v(xf.xo.xc.inm)=0.25 v(xf.xo.xc.inp)=0.25
+ v(xf.xo.xc.xoa.tail)=0.47 v(xf.xo.xc.xoa.d1)=0.27 v(xf.xo.x1)=0.29 v(xf.g)={vdd - 0.675}
+ v(xf.xo.vraw)=0.5 v(vref)=0.5 v(xf.xo.pbias)={vdd - 0.36} v(xf.xo.xb.nb)=0.15 v(xf.xo.xb.rs)=0.1
+ v(xf.xo.xb.k)={vdd - 0.36}

.control
set num_threads=1

* solve the running state
op
let idd_run_ua = -i(vsup) * 1e6
let vref_run_mv = v(vref) * 1000
echo "idd_run_ua = $&idd_run_ua"
echo "vref_run_mv = $&vref_run_mv"
echo "idd_split: operation"
show n : ids

* solve power-down
let vrail = v(vs)
alter vpd dc = $&vrail
op
let idd_pd_na = -i(vsup) * 1e9
let vref_pd_mv = v(vref) * 1000
echo "idd_pd_na = $&idd_pd_na"
echo "vref_pd_mv = $&vref_pd_mv"
echo "idd_split: power-down"
show n : ids
.endc
.end
