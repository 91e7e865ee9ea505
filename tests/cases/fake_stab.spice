* fake_stab.spice: a stand-in for fouref_open whose loop is known, for the tests of benches/stab.sp
* (tests/test_bench_measures.py). Not a circuit of the product. The test defines the parameters.
* The loop from gate to oa: two buffered RC poles (st_p2, st_p3) and a transconductance st_gm into
* st_r1 || C1 at oa (pole st_p1), inverting, so T(0) = st_gm st_r1 for negative feedback. st_rb joins
* gate and oa inside (a bilateral path across the break), st_cg loads gate. Two-port at the break,
* currents into the fake, all to the 0.5 V rail h (an AC ground):
*   y_gg = s Cg + 1/Rb   y_go = -1/Rb   y_og = gm H2 H3 - 1/Rb   y_oo = 1/R1 + s C1 + 1/Rb
*   Hk = 1 / (1 + s Rk Ck), Rk = 1k, Ck = 1 / (2 pi Rk st_pk), C1 = 1 / (2 pi st_r1 st_p1)
* DC: oa and gate at 0.5 V; VREF = st_v0; supply current st_idd plus 200 nA into ibias.
.subckt fouref_open vdd vss vref ibias pd dis por fast trim0 trim1 trim2 oa gate
* the loop's DC level
Vh h vss 0.5
* gate's excursion, buffered: gate draws no current but through Cg and Rb
E2 n1 h gate h 1
R2 n1 n2 1k
C2 n2 h {1 / (6.283185307179586*1k*st_p2)}
E3 n3 h n2 h 1
R3 n3 n4 1k
C3 n4 h {1 / (6.283185307179586*1k*st_p3)}
* the output stage: current gm v(n4) out of oa, into R1 || C1
G1 oa h n4 h {st_gm}
R1 oa h {st_r1}
C1 oa h {1 / (6.283185307179586*st_r1*st_p1)}
* the bilateral path and the gate's load
Rb gate oa {st_rb}
Cg gate h {st_cg}
* VREF, the supply current and ibias
Vref vref vss {st_v0}
Idd vdd vss {st_idd}
Iib vdd ibias 200n
* the controls: a DC path only
Rpd pd vss 1g
Rdis dis vss 1g
Rpor por vss 1g
Rfast fast vss 1g
Rtrim0 trim0 vss 1g
Rtrim1 trim1 vss 1g
Rtrim2 trim2 vss 1g
.ends fouref_open
.subckt fouref vdd vss vref ibias pd dis por fast trim0 trim1 trim2
XO vdd vss vref ibias pd dis por fast trim0 trim1 trim2 g g fouref_open
.ends fouref
