* fake_tc.spice: a stand-in for fouref whose answer is known, for the tests of benches/tc.sp
* (tests/test_bench_measures.py). Not a circuit of the product. The test defines the parameters:
*   VREF = tc_v0 + tc_k1 (T - tc_t0) + tc_k2 (T - tc_t0)^2 (T in C, ngspice's temper), an ideal source
*   supply current = tc_i0 (1 + tc_ki (T - 27)) from vdd, plus 200 nA from vdd into ibias
.subckt fouref vdd vss vref ibias pd dis por fast trim0 trim1 trim2
* VREF: an ideal source; the load's gate on vref does not change it
Bref vref vss V = tc_v0 + tc_k1*(temper - tc_t0) + tc_k2*(temper - tc_t0)*(temper - tc_t0)
* the core's supply current, a current source so it does not depend on the 10 ohm drop
Bdd vdd vss I = tc_i0*(1 + tc_ki*(temper - 27))
* ibias: 200 nA into the load's diode-connected NMOS, drawn from vdd (part of the supply current)
Iib vdd ibias 200n
* the controls: a DC path only (they sit at 0 V, so these draw nothing)
Rpd pd vss 1g
Rdis dis vss 1g
Rpor por vss 1g
Rfast fast vss 1g
Rtrim0 trim0 vss 1g
Rtrim1 trim1 vss 1g
Rtrim2 trim2 vss 1g
.ends fouref
