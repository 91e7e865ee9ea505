# Supply current by device

The idd bench (benches/idd.sp) solves two operating points of fouref with its controls held by sources:
operation (every control low, as in READY) and power-down (pd high and the rest low, as with en low). It
prints the supply current of each (idd_run_ua, idd_pd_na) and every MOS device's channel current, and
scripts/idd_split.py turns a run folder into the tables below. A table lists the devices with their drain or
source on vdd, largest first. The last row is what no such channel carries (gate, junction and well
leakage). The sequencer's buffers are not part of the bench, so its power-down figure is lower than the
332 nA that design review finding 24 read from the re-enable bench.

You can repeat every figure here with these commands, from the project's root:

```
signoff sim signoff/fouref.toml idd --corner tt,ss,ff --schematic --samples 0 -j 2 --out build/runs/idd_after
python3 scripts/idd_split.py build/runs/idd_after/spec/idd/ff --top 8
```

"Before" is the mirror netlist of commit fcc5276, run with the same commands into build/runs/idd_before.
All splits are from the schematic at ff (1.32 V, 100 C, bcs passives).

## Power-down at ff

Before, the T-switch's middle node tm sat at vdd whenever fast was low, and MTB (one 20 um finger, 0.13 um
long) leaked 161 nA from it to vss. MTC fed that current from the rail.

| device | function | before (nA) | after (nA) |
|---|---|---|---|
| total | | 306.6 | 180.2 |
| XMTC (mirror) | holds tm, feeds the T-switch's leakage | 173.7 | 47.1 |
| XS1 (switches) | holds gate at vdd, drawn mostly by the op-amp's M6 (36.8 nA) | 62.1 | 62.3 |
| XS5 (bias) | holds pbias at vdd, drawn by the eight MB2 units | 32.9 | 32.9 |
| XMIF_P (mirror) | fastb inverter, its NMOS off | 7.6 | 7.7 |
| XI1P (bias), XMIP (switches) | pdn inverters, their NMOS off | 7.6 each | 7.6 each |
| XMSUPA (switches) | start-up sensor's pull-up | 6.7 | 6.7 |
| other MOS on vdd | | 4.6 | 4.6 |
| gates, junctions and wells | | 3.7 | 3.7 |

## Operation at ff

The operating current is the circuit's own branches. The T-switch's share is its only leakage.

| device | function | before (uA) | after (uA) |
|---|---|---|---|
| total | | 7.961 | 7.839 |
| XM7 (op-amp) | second stage | 2.834 | 2.834 |
| XMW8, XMW9, XMW10 (mirror) | supply switches of M8, M9 and M10 | 1.201 each | 1.201 each |
| XMT (op-amp) | tail | 0.710 | 0.710 |
| XMTC (mirror) | T-switch's leakage | 0.162 | 0.040 |
| XMB3, XMB4, XMO1, XMO2 (bias) | PTAT loop and ibias units | 0.141 to 0.142 each | 0.141 to 0.142 each |
| other MOS on vdd | | 0.080 | 0.080 |
| gates, junctions and wells | | 0.004 | 0.004 |

## The change

The T-switch is now MTA on rfb, then a stack of MTB and MTD to vss, all gated by fast, and the follower
MTC (an NMOS from vdd with its gate on fastb) holds tm about a threshold below vdd while fast is low. MTB
and MTD are drawn as 1 um fingers, because the kit's lv NMOS leaks less per micrometre in narrow fingers,
and the stack cuts the rest. They carry 39.6 nA at ff in power-down. No device sees the whole rail, and
MTA still has its gate 0.5 V below rfb, so its channel carries 0.1 pA into rfb in operation (0.3 pA
before). MTA keeps its 20 um of drain on rfb, so the junction leakage into rfb is unchanged.
scripts/gen_core.py gives the sizes and the on-resistance.

The T-switch is still the second largest draw in power-down. The largest is now S1 with the op-amp's M6
behind it, and S5 with the MB2 units is third.

## VREF

No leak into vraw or vref moved VREF.

| figure | before | after | command, source |
|---|---|---|---|
| vref_run_mv, .op at tt / ss / ff | 500.76 / 502.10 / 502.17 | 500.76 / 502.10 / 502.17 | idd bench above, schematic |
| op.vref_mv at ff (vraw) | 502.27 | 502.27 | `signoff sim signoff/fouref.toml op --corner ff --schematic --samples 0 -j 1`, schematic |
| op.vref_pin_mv at ff (vref) | 504.59 | 504.57 | the same run |
| op.idd_ua at ff | 8.023 | 7.900 | the same run |
| tc.tc_ppm at ff (row tc, at most 60) | not run | 22.68 | `signoff sim signoff/fouref.toml tc --corner ff`, extracted core |

The tc bench was not run on the extracted core before the change. The mismatch runs of doc/records/sigma.md
read the netlists while they ran, so the old netlist could not be put back.

## The row

Row idd_pd in signoff/fouref.toml holds the idd bench's idd_pd_na to at most 250 nA at every corner. The
extracted core gives 7.26 nA at tt, 2.47 nA at ss and 179.75 nA at ff (`signoff sim signoff/fouref.toml idd
--corner tt,ss,ff -j 1`), so ff has about 40% of margin.
