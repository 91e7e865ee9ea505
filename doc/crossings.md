# Crossings of the ranges

The three corners of signoff/fouref.toml pair slow MOS with low supply, cold and wcs passives, and fast
MOS with high supply, hot and bcs passives. The crossings below are the other ends of the
specification's ranges. You run them with `make crossings`, which calls

    signoff sim benches/crossings.toml op tc psrr stab noise bias_start coldstart --samples 0 -j 2 --corner C [--at ...]

for each crossing and writes build/runs/cross_*.log. The figures below come from one such run on commit
0207701 (the five crossings started side by side), with the extracted core and fouref_bias and
fouref_switches as schematics. The corners ss_bcs and ff_wcs are defined in benches/crossings.toml. psrr
also ran at both ends of the temperature and supply ranges (the row psrr_ends). Since 0207701 the op
bench reads VREF's DC value at vraw (doc/measurements.md); the pin's mean is given beside it.

| row | limit | ss 1.08 V 100 C | ff 1.32 V 0 C | ff 1.08 V 100 C | ss_bcs 1.08 V 0 C | ff_wcs 1.32 V 100 C |
|---|---|---|---|---|---|---|
| vref (op, at vraw) | 485..515 mV | 502.02 | 501.01 | 500.66 | 498.03 | 507.63 |
| VREF's pin, mean over 180 to 240 us (op) | - | 503.90 | 502.30 | 502.52 | 500.74 | 506.50 |
| ibias (op) | 140..320 nA | 217.0 | 217.5 | 271.2 | 197.7 | 227.8 |
| idd (op) | (8 uA, judged at tt only) | 6.14 | 6.90 | 7.77 | 6.55 | 6.57 |
| bias_startup | at most 50 us | 2.31 | 8.74 | 1.83 | 19.83 | 14.89 |
| tc | at most 60 ppm/C | 3.7 | 16.0 | 15.4 | 38.3 | 48.3 |
| tc_stretch | at most 35 ppm/C | met | met | met | missed | missed |
| psrr, least of the temperature and supply ends | at least 36 dB | 44.4 | 43.0 | 40.5 | 42.6 | 43.1 |
| noise | at most 400 uV | 56.6 | 48.5 | 62.6 | 51.8 | 57.5 |
| noise_res, the resistors' share | at least 1 uV | 19.5 | 18.8 | 24.7 | 18.8 | 20.9 |
| pm | at least 45 deg | 51.4 | **45.5** | 48.0 | 47.5 | 50.6 |
| start_nopor_corners (coldstart) | alive | 1 | 1 | 1 | 1 | 1 |

ff at 1.08 V and 100 C once started into a false state with VREF near 0.1 V (op 114.0 mV, pm not
measured), in which the op-amp's first stage has no headroom and the start-up sensor had already let go
(doc/failures.md, "the extracted core starts into a false state at ff, 1.08 V, 100 C"). With the sensor's
MSU1 six times weaker the column above is live, and the row start_ff_low of signoff/fouref.toml keeps the
op case in CI.

One result is weak. The phase margin at ff, 1.32 V, 0 C is 45.5 deg, 0.5 deg above its row (46.7 deg
before the MSU1 change); it meets its row and is not listed in signoff/pending. The coldstart bench,
which stopped at ss_bcs with "timestep too small" in the run on 29242e6, now takes steps of at most
0.1 us with trap damped by xmu = 0.3 (doc/failures.md) and starts at every crossing. The vref_typ row
(495 to 505 mV) is judged at tt alone; ff_wcs gives 507.63 mV at vraw in the op bench (507.56 mV at the
pin in psrr's .op), inside the vref row.

The tc at ff_wcs (48.3 ppm/C) and ss_bcs (38.3 ppm/C) meets the row but not the stretch row. Its terms
are named in doc/failures.md ("the bleed into node a tilted VREF over temperature, and could not go"):
the bleed, the output mirror's output resistance and the op-amp's systematic offset drift.
