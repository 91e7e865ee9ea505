* fake_op.spice: stand-ins for fouref and the sequencer whose averages are known, for the tests of
* benches/op.sp (tests/test_bench_measures.py). Not circuits of the product. Ramps that are linear over the
* bench's window 180..200 us, different before it and far off after it, so the window's mean is the
* midpoint value and a window that runs past 200 us reads high:
*   VREF:    0 V at 0, 300 mV at 100 us, 480 mV at 180 us, 540 mV at 200 us  (mean 510 mV in the window)
*   vraw:    0 V at 0, 520 mV at 100 us, 490 mV at 180 us, 510 mV at 200 us  (mean 500 mV in the window)
*   supply:  op_i0 at 180 us to 2 op_i0 at 200 us from vdd                    (mean 1.5 op_i0)
*   ibias:   100 nA at 180 us to 300 nA at 200 us from vdd into ibias        (mean 200 nA)
*   after 200 us each jumps to twice its value at 200 us within 0.5 us
*   ready:   follows vdd from op_tready on (the test defines op_i0 and op_tready)
.subckt fouref vdd vss vref ibias pd dis por fast trim0 trim1 trim2
XO vdd vss vref ibias pd dis por fast trim0 trim1 trim2 fake_op_open
.ends fouref
.subckt fake_op_open vdd vss vref ibias pd dis por fast trim0 trim1 trim2
Vref vref vss pwl(0 0 100u 0.3 180u 0.48 200u 0.54 200.5u 1.08 201u 1.08)
Vraw vraw vss pwl(0 0 100u 0.52 180u 0.49 200u 0.51 200.5u 1.02 201u 1.02)
Idd vdd vss pwl(0 0 100u 0 180u {op_i0} 200u {2*op_i0} 200.5u {4*op_i0} 201u {4*op_i0})
Iib vdd ibias pwl(0 0 100u 0 180u 100n 200u 300n 200.5u 600n 201u 600n)
* the start-up capacitor's node that startup.inc's .ic names (xf.xo.xb.k)
XB vss fake_op_cs
* the controls: a DC path only
Rpd pd vss 1g
Rdis dis vss 1g
Rpor por vss 1g
Rfast fast vss 1g
Rtrim0 trim0 vss 1g
Rtrim1 trim1 vss 1g
Rtrim2 trim2 vss 1g
.ends fake_op_open
.subckt fake_op_cs vss
Ck k vss 1p
Rk k vss 1g
.ends fake_op_cs
.subckt fouref_seq_cosim vdd vss en clk pd dis por fast ready
* the controls at their running state from the start; ready follows vdd from op_tready on
Vpd pd vss 0
Vdis dis vss 0
Vpor por vss 0
Vfast fast vss 0
Bready ready vss V = time > op_tready ? v(vdd, vss) : 0
Ren en vss 1g
Rclk clk vss 1g
.ends fouref_seq_cosim
