* fixture.inc: surroundings of the linear benches

.include ../benches/loads.inc
.include ../benches/trim.inc

* feed the rail through 10 ohm (psrr sets its ac to 1)
vsup vs 0 dc {vdd} ac 0
rsup vs vdd 10

* hold the controls at their running state, through 1 kohm
* Set fast_high = 1 to hold fast at vdd, as during the pre-charge (copies on `gate`, T-switch closed).
.param fast_high = 0
vctl ctl 0 0
vfast fctl 0 {fast_high * vdd}
rpd ctl pd 1k
rdis ctl dis 1k
rpor ctl por 1k
rfast fctl fast 1k

* load each output with its next stage
xload vdd vref ibias ldo_load

* shunt every node to ground
* Nodes that only off devices reach (R3/N's foot behind the open T-switch) left the operating point's
* matrix singular at ss. 1e15 ohm gives the same VREF as none to 10 uV. 1e12 ohm moved it by -1.35 mV at
* tt, because the shunts of the hundred-odd nodes on vref's side of Rf draw their current through Rf.
* Lower the pivot threshold, because the extracted core's floating poly bodies reach ground only
* through 1e15 ohm, below the default pivtol of 1e-13, and the operating point then never converges.
.option rshunt=1e15 pivtol=1e-18

* start the operating point near the live state
* At ff, 1.08 V, 100 C the first Newton iteration gave NaN at every node without it, and the transient
* operating point then ran for over ten minutes. The values lie between the corners' live states, and
* each bench's guard still refuses a dead solution.
.nodeset v(xf.xo.a)=0.5 v(xf.xo.b)=0.5 v(xf.xo.xc.xbg.q2)=0.43 v(xf.xo.xc.inm)=0.25 v(xf.xo.xc.inp)=0.25
+ v(xf.xo.xc.xoa.tail)=0.47 v(xf.xo.xc.xoa.d1)=0.27 v(xf.xo.x1)=0.29 v(xf.g)={vdd - 0.675}
+ v(xf.xo.vraw)=0.5 v(vref)=0.5 v(xf.xo.pbias)={vdd - 0.36} v(xf.xo.xb.nb)=0.15 v(xf.xo.xb.rs)=0.1
+ v(xf.xo.xb.k)={vdd - 0.36}
