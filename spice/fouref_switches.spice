* fouref_switches: power-down, POR and start-up switches (hand-written)
.subckt fouref_switches gate x1 b pd por vdd vss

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

* restart a core that carries no current
* With no current node b sits at 0 V, MSU1 is off, MSUP lifts sx, and the follower MSU2 pulls the
* op-amp's first-stage node x1 up, so that M6 pulls gate low. The op-amp alone cannot do it, because its
* pair leaves saturation with both inputs near 0 V. The kick goes into x1 rather than gate: a pull on gate
* dragged x1 below vss through the Miller capacitor, and the core then collapsed 1 to 3 times before it
* locked (doc/failures.md). MSU3 disables the sensor in power-down.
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
* MSU2: x1 follows sx less a threshold (0.5 to 0.6 V) while the sensor fires, far above what the first
* stage's tens of nA hold; live, sx (20 to 80 mV) lies 0.2 V below x1 and MSU2 is off. 1 um long: at ff,
* 100 C VREF moves by 0.05 mV with it, and by 0.07 mV with 4 um (gate leakage), in an .op.
* MSU3: 0.15u x 40u limits the kick to a few hundred nA into x1 and the Miller capacitor, so gate comes
* down over 3 to 5 us, to no lower than 0.08 to 0.47 V, rather than to near 0 V within 0.5 us
* (schematic, coldstart at tt, ss, ff, ss_bcs, ff_wcs); with a minimum device ngspice stopped at pd's
* fall (doc/failures.md).
XMSU2 sv sx x1 vss sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSU3 sv pdn vdd vss sg13_lv_nmos w=0.15u l=40u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* add estimated wire loads
XCW1 pdn vss cparasitic c=5f
XCW2 pr vss cparasitic c=5f
XCW3 sx vss cparasitic c=5f
.ends fouref_switches
