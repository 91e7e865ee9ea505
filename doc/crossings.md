# Crossings of the ranges

The three corners of signoff/fouref.toml pair slow MOS with low supply, cold and wcs passives, and fast
MOS with high supply, hot and bcs passives. The crossings below are the other ends of the
specification's ranges. You run them with `make crossings`, which calls

    signoff sim benches/crossings.toml op tc psrr stab noise bias_start coldstart idd --samples 0 -j 2 --corner C [--at ...]
    signoff sim benches/crossings.toml startup --samples 0 -j 2 --at fclk=1.2meg --at cload=50p --corner C [--at ...]

for each crossing and writes build/runs/cross_*.log, start_*.log and idd_*.log. The figures below come
from one such run on commit 7b66318 (the circuit of the CI run of 6743f44, with the trim network), the
three supply and temperature crossings side by side with -j 2 each and the benches of ss_bcs and ff_wcs
with -j 1 each, with the extracted core and fouref_bias and fouref_switches as schematics. The start-up
at ss_bcs and ff_wcs comes from the CI run of 6743f44 (signoff/fouref_cross.toml), which holds the same
runs. The corners ss_bcs and ff_wcs are defined in benches/crossings.toml. Where a row has an `at` of its
own (psrr_ends, pm_ends, pm_fast, start_ff_low, startup_trim), the crossing's --at fixes that parameter
and the rest of the row's values run. signoff prints "met on the schematic" for these runs, because two
of the three blocks are schematics.

| row | limit | ss 1.08 V 100 C | ff 1.32 V 0 C | ff 1.08 V 100 C | ss_bcs 1.08 V 0 C | ff_wcs 1.32 V 100 C |
|---|---|---|---|---|---|---|
| vref (op, at vraw) | 485..515 mV | 502.12 | 501.15 | 500.73 | 498.25 | 507.54 |
| VREF's pin, mean over 180 to 240 us (op) | - | 503.19 | 504.00 | 502.80 | 501.90 | 507.66 |
| ibias (op) | 140..320 nA | 217.0 | 217.5 | 271.2 | 197.7 | 227.8 |
| idd (op) | (8 uA, judged at tt only) | 6.14 | 6.91 | 7.67 | 6.55 | 6.48 |
| idd_pd, power-down (idd) | at most 250 nA | 23.4 | 27.5 | 166.2 | 1.18 | 199.7 |
| bias_startup | at most 50 us | 2.31 | 8.74 | 1.83 | 19.83 | 14.89 |
| tc | at most 60 ppm/C | 4.2 | 14.8 | 19.5 | 40.6 | 44.8 |
| tc_stretch | at most 35 ppm/C | met | met | met | missed | missed |
| psrr, least of the runs | at least 30 dB | 42.7 | 41.5 | 39.0 | 41.5 | 40.2 |
| psrr_stretch | at least 40 dB | met | met | missed | met | met |
| noise | at most 400 uV | 58.0 | 48.8 | 67.0 | 52.6 | 61.6 |
| pm, fast low | at least 45 deg (pm_ends 50) | 61.6 | 56.4 | 56.7 | 57.4 | 61.3 |
| pm, fast held high (pm_fast) | at least 50 deg | 60.5 | 54.9 | 55.4 | 56.0 | 60.1 |
| start_nopor_corners (coldstart) | alive | 1 | 1 | 1 | 1 | 1 |
| start_nopor_clean (coldstart) | 0 dips | 0 | 0 | 0 | 0 | 0 |
| startup, 1.2 MHz, 50 pF, 10 us ramp | at most 200 us | 88.6 | 69.4 | 72.2 | 69.3 | 87.7 |
| startup, 1.2 MHz, 50 pF, 1 ms ramp | at most 200 us | 28.0 | 0 | 0.97 | 0 | 0 |
| startup at trim codes +3 / -4, 1.2 MHz, 50 pF, 10 us ramp | at most 200 us | 90.6 / 86.5 | 70.1 / 68.7 | 73.3 / 71.2 | not run | not run |
| ready_early, every start-up run above | 0 | 0 | 0 | 0 | 0 | 0 |

Three results are weak. psrr at ff, 1.08 V, 100 C is 39.0 dB, which meets the row and psrr_ends
(36 dB) but not the 40 dB stretch row. The tc at ff_wcs (44.8 ppm/C) and ss_bcs (40.6 ppm/C) meets the
row but not the stretch row. Its terms are named in doc/failures.md ("the bleed into node a tilted VREF
over temperature, and could not go"): the bleed, the output mirror's output resistance and the
op-amp's systematic offset drift. The vref_typ row (495 to 505 mV) is judged at tt alone, and ff_wcs
gives 507.54 mV at vraw in the op bench, inside the vref row. The trim corrects such an offset at test;
its own rows run at tt, ss and ff only.

## With the bias generator and switches extracted

The table above was recorded before fouref_bias and fouref_switches were drawn. After they were, the
benches that exercise these two blocks were run again at every crossing on commit d33bd47 (the circuit
of the CI run of b12d6b3), with all three blocks extracted, one bench at one crossing at a time:

    signoff sim benches/crossings.toml bias_start --samples 0 --corner C [--at ...]
    signoff sim benches/crossings.toml coldstart --samples 0 --corner C [--at ...]
    signoff sim benches/crossings.toml startup --samples 0 --corner C [--at ...] --at fclk=1.2meg --at cload=50p --at tramp=10u

The start-up ran at 1.2 MHz with 50 pF and the 10 us ramp only; the 1 ms ramp and the other benches
of the table above (op, tc, psrr, stab, noise, idd) were not run again. At ss_bcs and ff_wcs the
start-up at both clocks and ramps is in the CI run of b12d6b3 (signoff/fouref_cross.toml), which
already simulates the extracted blocks.

| row | limit | ss 1.08 V 100 C | ff 1.32 V 0 C | ff 1.08 V 100 C | ss_bcs 1.08 V 0 C | ff_wcs 1.32 V 100 C |
|---|---|---|---|---|---|---|
| bias_startup (bias_start, extracted fouref_bias) | at most 50 us | 13.55 | 7.55 | 12.05 | 22.90 | 14.63 |
| the same before the block was drawn (table above) | | 2.31 | 8.74 | 1.83 | 19.83 | 14.89 |
| start_nopor_corners (coldstart) | alive | 1 | 1 | 1 | 1 | 1 |
| start_nopor_clean (coldstart) | 0 dips | 0 | 0 | 0 | 0 | 0 |
| startup, 1.2 MHz, 50 pF, 10 us ramp | at most 200 us | 88.2 | 69.3 | 72.1 | 64.9 (CI of b12d6b3) | 87.7 (CI of b12d6b3) |
| startup at trim codes +3 / -4, the same | at most 200 us | 90.2 / 86.1 | 70.0 / 68.6 | 73.1 / 71.1 | not run | not run |
| ready_early, every start-up run above | 0 | 0 | 0 | 0 | 0 | 0 |

signoff prints "met on the schematic" for bias_start and startup, because the kit's inverters and
buffers in those decks have no layout. Every row is met. The bias generator's start-up is slower on the
extracted block at the slow and low-supply crossings (doc/design_review.rst, finding 37): at ss_bcs it
takes 22.9 us of the 26.7 us that the BIAS phase lasts at 1.2 MHz, and the whole circuit's start-up
there is still met.

The passives crossings also have their own configuration in CI, signoff/fouref_cross.toml, which holds
the start-up at both clock ends and both ramps with 50 pF on vref, and the phase margin with fast low
and high, at ss_bcs and ff_wcs.

## With the faster benches

The benches whose decks changed to shorten CI (op, droop, reenable, startup and trim; doc/records/ci_time.md)
were run again at the three supply and temperature crossings on commit 57746a5, all blocks extracted:

```
signoff sim benches/crossings.toml op droop reenable trim --samples 0 -j 8 --corner C --at X
signoff sim benches/crossings.toml startup --samples 0 -j 8 --corner C --at X --at fclk=1.2meg --at cload=50p
```

| row | limit | ss 1.08 V 100 C | ff 1.32 V 0 C | ff 1.08 V 100 C |
|---|---|---|---|---|
| vref (op), mV | 485 to 515 | 502.11 | 501.07 | 500.68 |
| ibias (op), nA | 140 to 320 | 217.0 | 217.5 | 271.3 |
| droop, mV | at most 5 | 0.78 | 0.59 | 4.01 |
| reenable, us | at most 200 | 66.3 | 60.2 | 62.2 |
| startup, 1.2 MHz, 50 pF, 10 us / 1 ms ramp, us | at most 200 | 88.2 / 28.0 | 69.3 / 0 | 72.1 / 0.8 |
| startup at trim codes +3 / -4, 10 us ramp, us | at most 200 | 90.2 / 86.1 | 70.0 / 68.6 | 73.1 / 71.1 |
| ready_early, every start-up and re-enable run above | 0 | 0 | 0 | 0 |
| trim_linear, steps | at most 0.25 | 0.0134 | 0.0151 | 0.0151 |

Every row is met, and the 10 us start-ups read as in the table above. The trim bench now solves the
test point at 27 C whatever the corner's temperature, so its figures at a crossing equal those of its
process corner. droop at ff, 1.08 V, 100 C (4.01 mV) is the nearest to its limit. tc, psrr, stab,
noise, idd, coldstart and bias_start did not change and were not run again.
