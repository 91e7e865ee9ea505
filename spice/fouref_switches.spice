* fouref_switches: power-down, POR and start-up switches (hand-written)
.subckt fouref_switches gate x1 d1 b pd por vdd vss

* invert pd (sg13g2_inv_1's sizes)
XMIP pdn pd vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.325p ad=0.325p ps=2.82u pd=2.82u
XMIN pdn pd vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.215p ad=0.215p ps=2.06u pd=2.06u

* hold the core off in power-down
* S1 holds gate at vdd. It is small and 0.5 um long, so its leakage into gate at ff, 100 C stays in the
* pA range.
XS1 gate pdn vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* S2 holds x1 at vss. Two minimum devices in series keep the off leakage out of x1, because at ff, 100 C
* a single lv NMOS leaks ~1.7 nA/um, an input offset of ~0.1 mV.
XS2A x1 pd s2m vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XS2B s2m pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* pull gate low during por
* RP (10 rppd units, ~99 kohm) limits the pull to a few uA, and the second stage's largest pull-up still
* loses (M7 gives ~2.6 uA at ff, 100 C, which is 0.26 V across RP), so the mirror turns fully on.
XRP1 gate rp1 vss rppd w=0.5u l=19u b=0
XRP2 rp1 rp2 vss rppd w=0.5u l=19u b=0
XRP3 rp2 rp3 vss rppd w=0.5u l=19u b=0
XRP4 rp3 rp4 vss rppd w=0.5u l=19u b=0
XRP5 rp4 rp5 vss rppd w=0.5u l=19u b=0
XRP6 rp5 rp6 vss rppd w=0.5u l=19u b=0
XRP7 rp6 rp7 vss rppd w=0.5u l=19u b=0
XRP8 rp7 rp8 vss rppd w=0.5u l=19u b=0
XRP9 rp8 rp9 vss rppd w=0.5u l=19u b=0
XRP10 rp9 pr vss rppd w=0.5u l=19u b=0
XMP pr por vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* join x1 to d1 during por
* POR's pull on gate dragged x1 below vss through the Miller capacitor, and the op-amp's slow recovery from
* there collapsed the core to a few mV of vraw once por fell. Joined to the load's diode, x1 stays near its
* working level and the first stage takes over from balance. Live, x1 and d1 differ by millivolts, so the
* open switch leaks nothing.
XMJ x1 por d1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* restart a core that carries no current
* With no current node b sits at 0 V, MSU1 is off, MSUP lifts sx and MSU2 pulls gate low through RU. The
* op-amp alone cannot do it, because its pair leaves saturation with both inputs near 0 V. MSU3 disables
* the sensor in power-down.
* MSUP: two 0.15u x 100u PMOS in series, ~10 to 30 nA.
* MSU1: W/L = 0.3/60. It must stay below the pull-up in the false state at ff, 1.08 V, 100 C (b near
* 0.14 V, the op-amp's inputs near 70 mV, where its first stage cannot pull `gate`; doc/failures.md) and
* win with b at its live 0.43 V (ff, 100 C) to 0.61 V (ss, 0 C). Started in the false state (schematic,
* transient from .ic, 100 us), the sensor fires with up to 3.4 times this W/L (L = 17.5u lies between
* one that held, 15u, and one that fired, 20u); live at ff, 100 C, sx stays below MSU2's threshold up to
* 1/3 of it (0.23 V at L = 200u).
XMSUPA sxp vss vdd vdd sg13_lv_pmos w=0.15u l=100u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMSUPB sx vss sxp vdd sg13_lv_pmos w=0.15u l=100u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMSU1 sx b vss vss sg13_lv_nmos w=0.3u l=60u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMSU2 su sx sm vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSU3 sm pdn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* slow the sensor
* Fast, the sensor fired again each time the core overshot and collapsed, 2 to 4 times before the core
* locked. About 2.4 pF on sx lets go only once the core holds. It was once too slow to catch the collapse as
* por released; XMJ has removed that collapse.
XCSX sx vss cap_cmim w=40u l=40u

* RU: 10 rppd units, enough to out-pull M7
XRU1 gate ru1 vss rppd w=0.5u l=19u b=0
XRU2 ru1 ru2 vss rppd w=0.5u l=19u b=0
XRU3 ru2 ru3 vss rppd w=0.5u l=19u b=0
XRU4 ru3 ru4 vss rppd w=0.5u l=19u b=0
XRU5 ru4 ru5 vss rppd w=0.5u l=19u b=0
XRU6 ru5 ru6 vss rppd w=0.5u l=19u b=0
XRU7 ru6 ru7 vss rppd w=0.5u l=19u b=0
XRU8 ru7 ru8 vss rppd w=0.5u l=19u b=0
XRU9 ru8 ru9 vss rppd w=0.5u l=19u b=0
XRU10 ru9 su vss rppd w=0.5u l=19u b=0
.ends fouref_switches
