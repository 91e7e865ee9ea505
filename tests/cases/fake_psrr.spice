* fake_psrr.spice: a stand-in for fouref whose answer is known, for the tests of benches/psrr.sp
* (tests/test_bench_measures.py). Not a circuit of the product. The test defines the parameters.
*   VREF = ps_v0 + (ps_glp Hlp + ps_gld Hld + ps_gbp Hbp) (vdd - {vdd}), each H an RC or RLC network
*   driven by a copy of vdd's excursion from the nominal rail:
*     Hlp = 1 / (1 + s R C), R = 1k, C = 1 / (2 pi R ps_flp)                  (low pass, pole ps_flp)
*     Hld = R2 (1 + s R1 C1) / (R1 + R2 + s R1 R2 C1), R1 = 1meg, R2 = 1k,
*           C1 = 1 / (2 pi R1 ps_fz)                               (lead: zero ps_fz, pole ~1001 ps_fz)
*     Hbp = R / (R + s L + 1 / (s C)), R = 1k, L = ps_q R / w0, C = 1 / (w0^2 L),
*           w0 = 2 pi ps_f0                                  (band pass, 1 at ps_f0, quality ps_q)
*   supply current = ps_idd from vdd, plus 200 nA from vdd into ibias
.subckt fouref vdd vss vref ibias pd dis por fast trim0 trim1 trim2
* vdd's excursion from the nominal rail (the 10 ohm drop moves VREF by < 1 uV at DC)
Vnom nom vss {vdd}
E1 n1 vss vdd nom 1
* the three networks, each loaded by nothing but a controlling input
Rlp n1 lp 1k
Clp lp vss {1 / (6.283185307179586*1k*ps_flp)}
Rld1 n1 ld 1meg
Cld1 n1 ld {1 / (6.283185307179586*1meg*ps_fz)}
Rld2 ld vss 1k
Lbp n1 b1 {ps_q*1k / (6.283185307179586*ps_f0)}
Cbp b1 bp {1 / (6.283185307179586*ps_f0*ps_q*1k)}
Rbp bp vss 1k
* VREF = ps_v0 + the weighted sum, an ideal source
Elp vref m1 lp vss {ps_glp}
Eld m1 m2 ld vss {ps_gld}
Ebp m2 x bp vss {ps_gbp}
Vx x vss {ps_v0}
* the core's supply current, and ibias's 200 nA, both from vdd
Idd vdd vss {ps_idd}
Iib vdd ibias 200n
* the controls: a DC path only
Rpd pd vss 1g
Rdis dis vss 1g
Rpor por vss 1g
Rfast fast vss 1g
Rtrim0 trim0 vss 1g
Rtrim1 trim1 vss 1g
Rtrim2 trim2 vss 1g
.ends fouref
