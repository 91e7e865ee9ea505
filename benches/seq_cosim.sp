Fouref sequencer, cosimulated

* load the typical corner for a plain run (signoff drops these lines and .param vdd for its corner's)
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/fouref_seq_cosim.spice
.param vdd=1.2

* ramp the rail through 10 ohm
Vsup sup 0 PWL(0 0 10u {vdd})
Rsup sup vdd 10

* raise en when the rail passes 1.0 V
Ven en_s 0 PULSE(0 {vdd} {10u*1.0/vdd} 20n 20n 1 2)
Ren en_s en 1k

* run the clock at 1 MHz
Vclk clk_s 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clk_s clk 1k

* place the sequencer (it needs make cosim first)
Xseq vdd 0 en clk pd dis por fast ready fouref_seq_cosim

* load each output with 20 fF
Xlpd pd 0 cparasitic c=20f
Xldis dis 0 cparasitic c=20f
Xlpor por 0 cparasitic c=20f
Xlfast fast 0 cparasitic c=20f
Xlready ready 0 cparasitic c=20f

.control
set num_threads=1
tran 1n 200u 0 20n

* time each edge at half the rail
* A measure that finds no edge stops the run, so a missing edge never prints a figure.
let half = 0.5*vecmax(v(vdd))
meas tran t_dis when v(dis)=$&half rise=1
meas tran t_pd_fall when v(pd)=$&half fall=1
meas tran t_por when v(por)=$&half rise=1
meas tran t_fast when v(fast)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
let t_dis_us = t_dis*1e6
let t_pd_fall_us = t_pd_fall*1e6
let t_por_us = t_por*1e6
let t_fast_us = t_fast*1e6
let t_ready_us = t_ready*1e6

* check the order of the edges
let order_ok = (t_dis lt t_pd_fall) and (t_pd_fall lt t_por) and (t_por lt t_fast) and (t_fast lt t_ready)
print t_dis_us t_pd_fall_us t_por_us t_fast_us t_ready_us order_ok
.endc
.end
