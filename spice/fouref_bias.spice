* fouref_bias: PTAT bias generator (hand-written)

.subckt fouref_bias vdd vss pd dis pbias ibias bleed

* ---- power-down inverter: pdn = not pd (sg13g2_inv_1's sizes; its off NMOS leaks ~2 nA at ff 100 C) ----
XI1P pdn pd vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
XI1N pdn pd vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u

* ---- loop NMOS: unit W=2u L=10u, about 0.24 V VGS at 100 nA (tt), 0.14 V at ff 100 C, which keeps the
* diode MB1 above 4 UT of VDS at the hot corner; eight separate units for MB2 so that the ratio K = 8
* does not carry the narrow-width shift of one wide device ----
XMB1  nb    nb vss vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2a pbias nb rs  vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2b pbias nb rs  vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2c pbias nb rs  vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2d pbias nb rs  vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2e pbias nb rs  vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2f pbias nb rs  vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2g pbias nb rs  vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2h pbias nb rs  vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- loop PMOS mirror: each exactly the interface unit W=2u L=10u (100 nA at 27 C, tt) ----
XMB3 nb    pbias vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB4 pbias pbias vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- RB: rppd, sixteen units of W=0.5u L=98u (about 50 kohm each at tt, 27 C) in series, about 800 kohm,
* for 100 nA a branch at tt; rppd's +170 ppm/K adds little against UT's +3300 ppm/K ----
XRB1  rs  r1  vss rppd w=0.5u l=98u
XRB2  r1  r2  vss rppd w=0.5u l=98u
XRB3  r2  r3  vss rppd w=0.5u l=98u
XRB4  r3  r4  vss rppd w=0.5u l=98u
XRB5  r4  r5  vss rppd w=0.5u l=98u
XRB6  r5  r6  vss rppd w=0.5u l=98u
XRB7  r6  r7  vss rppd w=0.5u l=98u
XRB8  r7  r8  vss rppd w=0.5u l=98u
XRB9  r8  r9  vss rppd w=0.5u l=98u
XRB10 r9  r10 vss rppd w=0.5u l=98u
XRB11 r10 r11 vss rppd w=0.5u l=98u
XRB12 r11 r12 vss rppd w=0.5u l=98u
XRB13 r12 r13 vss rppd w=0.5u l=98u
XRB14 r13 r14 vss rppd w=0.5u l=98u
XRB15 r14 r15 vss rppd w=0.5u l=98u
XRB16 r15 vss vss rppd w=0.5u l=98u

* ---- ibias: two interface units in parallel (2 x 100 nA), then S8 (on while pd = 0; W=2u L=0.5u drops a
* few mV at 200 nA, so the compliance stays near vdd - VSG(sat) of the units) ----
XMO1 io pbias vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO2 io pbias vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS8  ibias pd io vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* S10 holds io at vss in power-down: left floating, io leaked up to vdd over tens of us and its charge
* went into ibias when S8 closed, and the re-enabled run at ff stopped there (doc/failures.md). Two
* minimum NMOS in series, for the same leakage reason as MS2: ~0.1 nA at ff 100 C, 0.05% of ibias.
XS10a io  pd m10 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS10b m10 pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- bleed: ten interface units in series act as one W=2u L=100u device, 1/10 of the unit, about
* 10 nA PTAT; then S9 (on while pd = 0) ----
XML1  l1 pbias vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML2  l2 pbias l1  vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML3  l3 pbias l2  vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML4  l4 pbias l3  vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML5  l5 pbias l4  vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML6  l6 pbias l5  vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML7  l7 pbias l6  vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML8  l8 pbias l7  vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML9  l9 pbias l8  vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML10 lo pbias l9  vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS9   bleed pd lo vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* S11 holds lo at vss in power-down, as S10 does io
XS11a lo  pd m11 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS11b m11 pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- standing start-up: S7 (on while pd = 0) and a W=0.15u L=5 x 100u PMOS with its gate at vss, in
* strong inversion at VSG = vdd: about 11 nA into nb at tt (7 nA ss, 11 nA ff, 5.5 to 16 nA at the
* crossings), so the loop has no zero-current state even with CS charged ----
XS7  st0 pd  vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS3 st1 vss st0 vdd sg13_lv_pmos w=0.15u l=100u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS4 st2 vss st1 vdd sg13_lv_pmos w=0.15u l=100u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS5 st3 vss st2 vdd sg13_lv_pmos w=0.15u l=100u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS6 st4 vss st3 vdd sg13_lv_pmos w=0.15u l=100u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS7 nb  vss st4 vdd sg13_lv_pmos w=0.15u l=100u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- kick: when pd falls, MS1 joins pbias through RS to the discharged CS; the charge CS takes pulls
* pbias from vdd to about 0.61*vdd within 0.2 us (RS*CS is about 70 ns) and starts the loop. CS stays on
* pbias afterwards (about 1.35 pF beside about 2.1 pF of gates with the bench's loads); a larger CS
* over-kicks and settles slower from above, a smaller one leaves the start to the standing current (see
* doc/failures.md). MS2 discharges CS while dis = 1; it is two minimum-length NMOS in series: an off
* L=0.13u device leaks less than a long one here (halo), and the stack cuts it again, about 0.2 nA at
* ff 100 C out of pbias ----
XMS1  ks pdn k   vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRS   pbias ks vss rppd w=0.5u l=100u
XCS   k vss cap_cmim w=30u l=30u
XMS2a k  dis m2  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2b m2 dis vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- power-down: S5 pulls pbias to vdd (PMOS, gate pdn), S6 pulls nb to vss (two minimum-length NMOS
* in series, for the same leakage reason as MS2) ----
XS5  pbias pdn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS6a nb    pd  m6  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS6b m6    pd  vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends fouref_bias
