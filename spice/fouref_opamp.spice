* fouref_opamp: two-stage Miller op-amp (hand-written)
.subckt fouref_opamp inp inm out x1 d1 pbias vdd vss
* Keep fingers at most 10 um wide, because the kit's PSP card gives wrong currents for wider single
* fingers. Every copy of the pbias unit (W=2u L=10u, 100 nA) has 2 um fingers, so the narrow-width
* effect cancels.
* tail: 5 units of the pbias device -> 0.5 uA at 27 C (PTAT), W*L = 100 um2 keeps its VSD need ~0.1 V
XMT tail pbias vdd vdd sg13_lv_pmos w=10u l=10u ng=5 as=2.9p ad=2.9p ps=20.6u pd=20.6u
* input pair: W*L = 600 um2 each (offset 2.2 mV.um / sqrt(600) = 0.09 mV), W/L = 6 puts 0.25 uA in weak
* inversion (gm ~ 7 uS); bulk tied to the tail in its own well, so the body effect does not lift VSG and the
* tail keeps its headroom at 1.08 V, ss, 0 C
XM1 d1 inm tail tail sg13_lv_pmos w=60u l=10u ng=6 as=17.4p ad=17.4p ps=120.6u pd=120.6u
XM2 x1 inp tail tail sg13_lv_pmos w=60u l=10u ng=6 as=17.4p ad=17.4p ps=120.6u pd=120.6u
* NMOS mirror load: W*L = 1200 um2 each, W/L = 0.06 gives VGS - Vt ~ 0.15 V at 0.25 uA, so gm_load ~ 3 uS
* stays under half the pair's gm and its 3.9 mV.um mismatch adds ~0.07 mV to the input offset
XM3 d1 d1 vss vss sg13_lv_nmos w=9u l=135u as=2.6p ad=2.6p ps=18.6u pd=18.6u
XM4 x1 d1 vss vss sg13_lv_nmos w=9u l=135u as=2.6p ad=2.6p ps=18.6u pd=18.6u
* second stage: M7 = 20 units of the pbias device (2 uA at 27 C), for gm6 ~ 24 uS against the ~1.5 pF at `gate`. M6 (W/L = 0.53, eight times the load's
* W/L for eight times its current) rests x1 at about d1, so that M4 stays saturated and the first stage keeps
* its gain; L = 30u keeps M6's gate (the Miller node's load) small.
XM7 out pbias vdd vdd sg13_lv_pmos w=40u l=10u ng=20 as=11.6p ad=11.6p ps=80.6u pd=80.6u
XM6 out x1 vss vss sg13_lv_nmos w=8u l=15u as=2.3p ad=2.3p ps=16.6u pd=16.6u
* Miller compensation: Cc = 1.35 pF (cap_cmim 30 um square) sets the loop's unity gain near 70 kHz at tt,
* where the phase margin is about 50 deg (the second pole at `gate` and the load mirror's pole-zero pair
* near 30/60 kHz take the rest); the nulling resistor, 8 rppd units of 1u x 38u ~ 79 kohm ~ 2/gm6, puts the
* zero in the left half-plane
XCC x1 cz cap_cmim w=30u l=30u
* Cd: a twin of Cc from vdd into the load's diode d1. While `gate` follows a moving rail, Cc's
* current into x1 would need an input error (about 5 mV at VREF on a 1 ms ramp); Cd puts the same
* current into d1, which M3/M4 mirror out of x1, so the pair stays balanced
XCD d1 vdd cap_cmim w=30u l=30u
XRZ1 cz cz1 vss rppd w=1u l=38u b=0
XRZ2 cz1 cz2 vss rppd w=1u l=38u b=0
XRZ3 cz2 cz3 vss rppd w=1u l=38u b=0
XRZ4 cz3 cz4 vss rppd w=1u l=38u b=0
XRZ5 cz4 cz5 vss rppd w=1u l=38u b=0
XRZ6 cz5 cz6 vss rppd w=1u l=38u b=0
XRZ7 cz6 cz7 vss rppd w=1u l=38u b=0
XRZ8 cz7 out vss rppd w=1u l=38u b=0
.ends fouref_opamp
