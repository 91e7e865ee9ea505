* fake_coldstart.spice: a stand-in for fouref whose start without POR is known, for the tests of
* benches/coldstart.sp (tests/test_bench_measures.py). Not a circuit of the product. The test defines
* the parameters.
*   vraw (xf.xo.vraw) rises to 0.52 V at 22 us, falls to cs_d1 from 31 to 33 us and to cs_d2 from 51
*   to 53 us, and rests at 0.5 V otherwise; supply current 6 uA from vdd
.subckt fouref vdd vss vref ibias pd dis por fast trim0 trim1 trim2
XO vdd vss vref ibias pd dis por fast trim0 trim1 trim2 fake_coldstart_open
.ends fouref
.subckt fake_coldstart_open vdd vss vref ibias pd dis por fast trim0 trim1 trim2
Vraw vraw vss pwl(0 0 20u 0 22u 0.52 30u 0.52 31u {cs_d1} 33u {cs_d1} 34u 0.5 50u 0.5 51u {cs_d2} 53u {cs_d2} 54u 0.5)
Vref vref vss 0.05
Idd vdd vss 6u
Iib vdd ibias 200n
* the start-up capacitor's node that coldstart.sp's .ic names (xf.xo.xb.k)
XB vss fake_coldstart_cs
Rpd pd vss 1g
Rdis dis vss 1g
Rpor por vss 1g
Rfast fast vss 1g
Rtrim0 trim0 vss 1g
Rtrim1 trim1 vss 1g
Rtrim2 trim2 vss 1g
.ends fake_coldstart_open
.subckt fake_coldstart_cs vss
Ck k vss 1p
Rk k vss 1g
.ends fake_coldstart_cs
