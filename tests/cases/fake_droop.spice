* fake_droop.spice: stand-ins for fouref and the sequencer whose droop answer is known, for the tests of
* benches/droop.sp (tests/test_bench_measures.py). Not circuits of the product. The test defines the parameters.
*   VREF = dr_v0 + dr_g1 (vdd - {vdd}) + dr_g2 (vdd - {vdd}) delayed by dr_td (a matched ideal line)
*          + a pulse of dr_bump from 40 us to 60 us (before the droop)
*   vraw (xf.xo.vraw) = dr_vraw, supply current dr_i0 from vdd, ready follows vdd from dr_tready on
.subckt fouref vdd vss vref ibias pd dis por fast trim0 trim1 trim2
XO vdd vss vref ibias pd dis por fast trim0 trim1 trim2 fake_droop_open
.ends fouref
.subckt fake_droop_open vdd vss vref ibias pd dis por fast trim0 trim1 trim2
* vdd's excursion from the nominal rail, and the same delayed
Vnom nom vss {vdd}
E1 n1 vss vdd nom 1
R1 n1 vss 1meg
Tdel n1 vss dl vss z0=50 td={dr_td}
Rdel dl vss 50
* VREF, an ideal source
E2 vref m1 n1 vss {dr_g1}
E3 m1 m2 dl vss {dr_g2}
Vbump m2 m3 pwl(0 0 40u 0 40.1u {dr_bump} 60u {dr_bump} 60.1u 0)
Vx m3 vss {dr_v0}
Vraw vraw vss {dr_vraw}
Idd vdd vss {dr_i0}
Iib vdd ibias 200n
* the start-up capacitor's node that startup.inc's .ic names (xf.xo.xb.k)
XB vss fake_droop_cs
Rpd pd vss 1g
Rdis dis vss 1g
Rpor por vss 1g
Rfast fast vss 1g
Rtrim0 trim0 vss 1g
Rtrim1 trim1 vss 1g
Rtrim2 trim2 vss 1g
.ends fake_droop_open
.subckt fake_droop_cs vss
Ck k vss 1p
Rk k vss 1g
.ends fake_droop_cs
.subckt fouref_seq_cosim vdd vss en clk pd dis por fast ready
Vpd pd vss 0
Vdis dis vss 0
Vpor por vss 0
Vfast fast vss 0
Bready ready vss V = time > dr_tready ? v(vdd, vss) : 0
Ren en vss 1g
Rclk clk vss 1g
.ends fouref_seq_cosim
