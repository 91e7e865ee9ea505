* startup.inc: whole circuit as it starts on the chip

.include ../spice/fouref.spice
.include ../spice/fouref_seq_cosim.spice
.include ../benches/loads.inc
.include ../benches/trim.inc

* ramp the rail from 1 us, add the ripple and the droop, through 10 ohm
vsup vs0 0 pwl(0 0 1u 0 {1u + tramp} {vdd})
vrip vs1 vs0 pulse(0 {ripple} {trip} 1n 1n 0.499u 1u)
vdrp vs vs1 pulse(0 {-droop} {tdroop} 1u 1u 18u 1)
rsup vs vdd 10

* raise en when the rail passes 1.0 V, lower it at enoff and raise it again at enon
ven en_s 0 pwl(0 0 {1u + tramp * 1.0 / vdd} 0 {1u + tramp * 1.0 / vdd + 20n} {vdd}
+ {enoff} {vdd} {enoff + 20n} 0 {enon} 0 {enon + 20n} {vdd})
ren en_s en 1k

* run the clock at fclk
* Start it at least 20 us before en rises, a whole number of periods late, so that a 1 ms ramp does not
* pay for the cycles that the sequencer spends in reset. en's phase against the clock stays the same.
.param tclk0 = {floor(max(0, 1u + tramp * 1.0 / vdd - 20u) * fclk) / fclk}

* stop the clock 8 periods after the last ready
* ready rises on the 143rd edge after en (2 sync, 1 reset, then 4 + 32 + 8 + 96), and nothing that the
* clock drives changes after it. The count runs from tclk0 to en's last rise (enon in reenable.sp).
.param tenlast = {enon < 1 ? enon : 1u + tramp * 1.0 / vdd}
.param nclk = {ceil((tenlast - tclk0) * fclk) + 143 + 8}
vclk clk_s 0 pulse(0 {vdd} {tclk0 + 0.5 / fclk} 5n 5n {0.5 / fclk - 5n} {1 / fclk} {nclk})
rclk clk_s clk 1k

* place the sequencer, the circuit and the loads
xseq vdd 0 en clk pd dis por fast ready fouref_seq_cosim
xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref
xload vdd vref ibias ldo_load cload={cload}
xlready ready 0 cparasitic c=20f

* start with CS charged, so that the sequence must discharge it for the kick to act
.ic v(xf.xo.xb.k)={vdd}

* set the solver for the whole-circuit transients
.include ../benches/transient.inc
