# fouref_bias: PTAT bias generator

Netlist: `spice/fouref_bias.spice` (hand-written subcircuit). Bench: `benches/bias_start.sp`.
Every figure below is a schematic (not extracted) simulation with the kit's models; each line names
its run.

## Circuit

- Beta multiplier in weak inversion: MB1 (sg13_lv_nmos W=2u L=10u, diode) and MB2 (eight separate
  units of the same size, K = 8) with RB under MB2's source; PMOS mirror MB3/MB4, each exactly the
  pbias interface unit (sg13_lv_pmos W=2u L=10u). RB is sixteen rppd W=0.5u L=98u in series
  (about 800 kohm). With MB2's bulk at vss the loop sets V(rs) = UT*ln(K*I1/I2); the simulated
  V(rs) is 80 mV at tt (more than UT*ln 8 = 54 mV: MB1 runs in moderate inversion and carries the
  standing start-up current too).
- ibias: two interface units in parallel, then the power-down switch S8. bleed: ten interface units
  in series (one W=2u L=100u), then S9.
- Standing start-up: S7 and a PMOS W=0.15u, 5 x L=100u, gate at vss, into nb (strong inversion at
  VSG = vdd). It is always on while pd = 0, so the loop has no zero-current state.
- Kick: when pd falls, MS1 joins pbias through RS (rppd W=0.5u L=100u) to CS (cap_cmim 30u x 30u),
  which MS2 discharged while dis = 1. Its charge pulls pbias from vdd to about 0.6 x vdd.
- Power-down (pd = 1): S5 pulls pbias to vdd, S6 pulls nb to vss, S7, S8, S9 open, and S10 and S11 hold
  the feet of the ibias and bleed stacks (io, lo) at vss, so that neither floats up and tips its charge
  into ibias or node a when pd falls (doc/failures.md); pdn comes from
  an inverter of two transistors with the kit sg13g2_inv_1's sizes. (The figures below were run with
  the kit's sg13g2_inv_1 itself, included from the stdcell netlist; the block now writes its two
  transistors out, so that it needs no standard-cell library beside it. The bias_start figures of the
  signoff run in the README are with the written-out inverter.)

## Operating point (plain ngspice, schematic, a deck in build/ that is not committed)

The loads were those of the bench: W=10u and W=20u L=10u PMOS copies into NMOS diodes, and a
diode-connected npn13G2 on bleed. ibias was forced to 0 V and then to 0.85 V. The interface
unit's drain was at 0 V (VSD = vdd) and then at 1.0 V.

| corner | ibias @0 V | ibias @0.85 V | unit, VSD=vdd | unit, VSD=0.2 V (tt) | W=10u copy | W=20u copy | bleed | node a |
|---|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 202.5 nA | 200.9 nA | 101.7 nA | 99.8 nA | 459 nA | 868 nA | 10.1 nA | 0.544 V |
| ss 1.08 V 0 C | 158.5 | 156.8 | 79.7 | - | 364 | 685 | 7.9 | 0.594 |
| ff 1.32 V 100 C | 285.1 | 283.3 | 142.9 | - | 639 | 1217 | 14.3 | 0.411 |
| ss 1.08 V 100 C | 216.3 | 213.9 | 108.6 | - | 501 | 953 | 11.0 | 0.419 |
| ff 1.32 V 0 C | 217.2 | 215.7 | 109.0 | - | 478 | 900 | 10.8 | 0.589 |

The W=10u and W=20u copies carry about 8% less than 5 and 10 units. This is the width effect of one
wide device. A block that needs exactly 0.5 uA or 1 uA should build its copy from separate
W=2u units.

Standing start-up current alone, in a separate test deck (plain ngspice, schematic, build/ only):
10.6 nA (tt), 7.4 nA (ss), 11.1 nA (ff), 5.5 nA (ss 100 C) and 16.3 nA (ff 0 C). All are at
most 20 nA.

## Start-up: `signoff sim signoff/fouref.toml bias_start --corner C --samples 0` (schematic)

In the bench the supply ramps 0 to vdd over 10 us through 10 ohm, and CS starts charged (.ic at
vdd). dis falls at 13 us and pd at 15 us. settle_us is counted from the fall of pd.

| run | settle_us | ibias_na | bleed_na | idd_ua (whole block) | own current (idd less ibias, bleed) |
|---|---|---|---|---|---|
| tt | 7.35 | 202.5 | 10.13 | 0.428 | 215 nA |
| ss | 2.23 | 158.5 | 7.93 | 0.333 | 167 nA |
| ff | 8.13 | 285.0 | 14.15 | 0.608 | 309 nA |
| ss `--at temp=100` (make crossings) | 2.31 | 216.3 | 10.96 | 0.450 | 223 nA |
| ff `--at temp=0` (make crossings) | 8.74 | 217.2 | 10.79 | 0.467 | 239 nA |

These are the runs with S10 and S11 in place. Before them, every figure was within 0.05 us and 0.2 nA of
these (the bleed at ff was 14.34 nA, and the off S11 now takes 0.19 nA of it as leakage).

- The row (at most 50 us) is met at every corner and at both crossings.
- The design target (at most 5 us) is met at ss only. At tt and ff the kick pulls pbias slightly
  below its final value, and the current then comes down with the loop's slow pole of about 27 kHz
  (about 6 us). An .ac of the tt operating point gave that pole at ibias and about 3.5 pF at pbias,
  CS included.
- The own current at tt is 215 nA, within the 0.25 uA budget: two branches of about 101 nA, about
  11 nA of standing start-up, and leakage.

These runs had the estimated wire loads that stood in for the layout in spice/fouref_bias.spice; the
drawn block replaced them. With the block drawn and extracted (bias_start in the CI run of commit
c7f0c12) the row reads 5.32, 16.27 and 7.43 us at tt, ss and ff, and the schematic without the
estimated loads reads 2.42 us at ss (`signoff sim signoff/fouref.toml bias_start --corner ss
--schematic` on the same commit). At ss the extracted pbias carries about 125 fF more, the kick lands
it at 0.612 V instead of 0.596 V, ibias starts 12% low and reaches the 5% band only on the loop's slow
approach (doc/design_review.rst, finding 37).

Kick length, from plain ngspice runs of the same bench (schematic). Measured is the time after pd
falls until the current through RS last falls below 1% of its peak: 0.56 us (tt), 2.06 us (ss),
0.29 us (ff). pbias dips to 0.72 V (tt), 0.60 V (ss) and 0.88 V (ff).

## Start-up by the standing current alone (dis never asserted, CS left charged)

Run: `signoff sim signoff/fouref.toml bias_start --corner C --samples 0 --at dis_on=0 --at tstop=400u`
(schematic).

| corner | settle_us | final ibias |
|---|---|---|
| tt | 65.3 | 202.5 nA |
| ss | 100.0 | 158.5 nA |
| ff | 39.3 | 285.2 nA |

- The loop starts at every corner and reaches the same final currents as with the kick. It is
  slow: 5 to 16 nA first has to lift nb, and then pbias has to discharge its gates and the charged
  CS.
- This start is a safety net. It is not the sequenced start that the bias_startup row judges.

## Not done

- No extracted netlist or layout.
- No mismatch samples (all runs used `--samples 0`).
- The settle measurement has no known-answer test deck yet. A bench run with `--at tstop=25u` at tt
  (end not settled) printed no settle_us, and the row read "not measured".
