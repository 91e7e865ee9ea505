# Crossings of the ranges

The three corners of signoff/fouref.toml pair slow MOS with low supply, cold and wcs passives, and fast
MOS with high supply, hot and bcs passives. The crossings below are the other ends of the
specification's ranges. You run them with `make crossings`, which calls

    signoff sim benches/crossings.toml op tc psrr stab noise bias_start coldstart idd --samples 0 -j 2 --corner C [--at ...]
    signoff sim benches/crossings.toml startup --samples 0 -j 2 --at fclk=1.2meg --at cload=50p --corner C [--at ...]

for each crossing and writes build/runs/cross_*.log, start_*.log and idd_*.log. The figures below come
from one such run with the five crossings started side by side (one run at a time each, -j 1), with the
extracted core and fouref_bias and fouref_switches as schematics. The benches of the first line ran on
commit ad9367d, and idd and startup on commit a11cff4, whose circuit is the same. The corners ss_bcs and
ff_wcs are defined in benches/crossings.toml. Where a row has an `at` of its own (psrr_ends, pm_ends,
pm_fast, start_ff_low), the crossing's --at fixes that parameter and the rest of the row's values run.
signoff prints "met on the schematic" for these runs, because two of the three blocks are schematics.

| row | limit | ss 1.08 V 100 C | ff 1.32 V 0 C | ff 1.08 V 100 C | ss_bcs 1.08 V 0 C | ff_wcs 1.32 V 100 C |
|---|---|---|---|---|---|---|
| vref (op, at vraw) | 485..515 mV | 501.77 | 500.78 | 500.36 | 497.82 | 507.27 |
| VREF's pin, mean over 180 to 240 us (op) | - | 502.80 | 503.70 | 502.26 | 501.24 | 507.21 |
| ibias (op) | 140..320 nA | 217.0 | 217.5 | 271.2 | 197.7 | 227.8 |
| idd (op) | (8 uA, judged at tt only) | 6.14 | 6.89 | 7.67 | 6.55 | 6.45 |
| idd_pd, power-down (idd) | at most 250 nA | 23.0 | 15.6 | 158.1 | 0.98 | 176.4 |
| bias_startup | at most 50 us | 2.31 | 8.74 | 1.83 | 19.83 | 14.89 |
| tc | at most 60 ppm/C | 4.2 | 15.2 | 19.0 | 40.5 | 45.7 |
| tc_stretch | at most 35 ppm/C | met | met | met | missed | missed |
| psrr, least of the runs | at least 30 dB | 43.8 | 42.5 | 38.9 | 42.6 | 40.8 |
| psrr_stretch | at least 40 dB | met | met | missed | met | met |
| noise | at most 400 uV | 58.0 | 48.8 | 67.0 | 52.5 | 61.5 |
| pm, fast low | at least 45 deg (pm_ends 50) | 61.9 | 56.7 | 57.1 | 57.7 | 61.6 |
| pm, fast held high (pm_fast) | at least 50 deg | 60.7 | 55.1 | 55.6 | 56.2 | 60.3 |
| start_nopor_corners (coldstart) | alive | 1 | 1 | 1 | 1 | 1 |
| start_nopor_clean (coldstart) | 0 dips | 0 | 0 | 0 | 0 | 0 |
| startup, 1.2 MHz, 50 pF, 10 us ramp | at most 200 us | 91.1 | 71.6 | 74.4 | 71.3 | 91.1 |
| startup, 1.2 MHz, 50 pF, 1 ms ramp | at most 200 us | 30.9 | 0 | 18.2 | 0 | 0 |
| ready_early, both ramps | 0 | 0 | 0 | 0 | 0 | 0 |

Three results are weak. psrr at ff, 1.08 V, 100 C is 38.9 dB, which meets the row and psrr_ends
(36 dB) but not the 40 dB stretch row. The tc at ff_wcs (45.7 ppm/C) and ss_bcs (40.5 ppm/C) meets the
row but not the stretch row. Its terms are named in doc/failures.md ("the bleed into node a tilted VREF
over temperature, and could not go"): the bleed, the output mirror's output resistance and the
op-amp's systematic offset drift. The vref_typ row (495 to 505 mV) is judged at tt alone, and ff_wcs
gives 507.27 mV at vraw in the op bench, inside the vref row.

The passives crossings also have their own configuration in CI, signoff/fouref_cross.toml, which holds
the start-up at both clock ends and both ramps with 50 pF on vref, and the phase margin with fast low
and high, at ss_bcs and ff_wcs.
