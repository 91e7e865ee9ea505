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
* Miller compensation: Cc = 1.35 pF (cap_cmim 30 um square) sets the loop's unity gain near 70 kHz at tt.
* The nulling resistor is 40 rppd units of 1u x 38u (~395 kohm, much more than 1/gm6), so the zero
* 1/(2 pi Cc (Rz - 1/gm6)) sits in the left half-plane near 330 kHz, about five times f_u. Its lead pays
* for the load mirror's pole-zero pair near 30/60 kHz, the pole at `gate` and the core's poles, which
* left 44 deg at ff, 0 C with the pre-charge copies on `gate` when Rz was 8 units (79 kohm). The gain
* margin falls from about 30 dB to about 22 dB, because the loop gain flattens above the zero.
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
XRZ8 cz7 cz8 vss rppd w=1u l=38u b=0
XRZ9 cz8 cz9 vss rppd w=1u l=38u b=0
XRZ10 cz9 cz10 vss rppd w=1u l=38u b=0
XRZ11 cz10 cz11 vss rppd w=1u l=38u b=0
XRZ12 cz11 cz12 vss rppd w=1u l=38u b=0
XRZ13 cz12 cz13 vss rppd w=1u l=38u b=0
XRZ14 cz13 cz14 vss rppd w=1u l=38u b=0
XRZ15 cz14 cz15 vss rppd w=1u l=38u b=0
XRZ16 cz15 cz16 vss rppd w=1u l=38u b=0
XRZ17 cz16 cz17 vss rppd w=1u l=38u b=0
XRZ18 cz17 cz18 vss rppd w=1u l=38u b=0
XRZ19 cz18 cz19 vss rppd w=1u l=38u b=0
XRZ20 cz19 cz20 vss rppd w=1u l=38u b=0
XRZ21 cz20 cz21 vss rppd w=1u l=38u b=0
XRZ22 cz21 cz22 vss rppd w=1u l=38u b=0
XRZ23 cz22 cz23 vss rppd w=1u l=38u b=0
XRZ24 cz23 cz24 vss rppd w=1u l=38u b=0
XRZ25 cz24 cz25 vss rppd w=1u l=38u b=0
XRZ26 cz25 cz26 vss rppd w=1u l=38u b=0
XRZ27 cz26 cz27 vss rppd w=1u l=38u b=0
XRZ28 cz27 cz28 vss rppd w=1u l=38u b=0
XRZ29 cz28 cz29 vss rppd w=1u l=38u b=0
XRZ30 cz29 cz30 vss rppd w=1u l=38u b=0
XRZ31 cz30 cz31 vss rppd w=1u l=38u b=0
XRZ32 cz31 cz32 vss rppd w=1u l=38u b=0
XRZ33 cz32 cz33 vss rppd w=1u l=38u b=0
XRZ34 cz33 cz34 vss rppd w=1u l=38u b=0
XRZ35 cz34 cz35 vss rppd w=1u l=38u b=0
XRZ36 cz35 cz36 vss rppd w=1u l=38u b=0
XRZ37 cz36 cz37 vss rppd w=1u l=38u b=0
XRZ38 cz37 cz38 vss rppd w=1u l=38u b=0
XRZ39 cz38 cz39 vss rppd w=1u l=38u b=0
XRZ40 cz39 out vss rppd w=1u l=38u b=0
.ends fouref_opamp
