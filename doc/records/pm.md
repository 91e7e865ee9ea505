# Phase margin of the reference loop, with and without the pre-charge

The loop is now compensated with a nulling resistor of 40 rppd units (about 395 kohm) in series with
Cc, in place of 8 units (about 79 kohm). Cc, both stages' currents and the mirror are unchanged. The
left-half-plane zero moves down to about five times f_u, and its lead lifts the phase margin by 9 to 12
deg at every point below. The least margin is now 55.07 deg, at ff, 0 C with fast held high, where it
was 43.80 deg.

## How the figures were made

Unless a section says otherwise, every figure comes from `signoff sim` on the extracted fouref_core, with fouref_bias and
fouref_switches from their schematics. "Before" is commit fcc5276 with its layout rebuilt by
`make layout`. "After" is commit aeaeca3, which adds this change, with its own `make layout`. Both trees had
the fast_high parameter of benches/fixture.inc, whose default (0) is the circuit of fcc5276.

You can repeat each table with these commands, from the project's root:

```
signoff sim signoff/fouref.toml stab --corner tt,ss,ff --at fast_high=0,1 -j 2
signoff sim signoff/fouref.toml stab --corner ff --at temp=0 --at fast_high=0,1 -j 2
signoff sim signoff/fouref.toml stab --corner ss --at temp=100 --at fast_high=0,1 -j 2
signoff sim signoff/fouref.toml stab --corner ff --at vdd=1.08 --at fast_high=0,1 -j 2
signoff sim benches/crossings.toml stab --corner ss_bcs,ff_wcs --at fast_high=0,1 -j 2
signoff sim signoff/fouref.toml stab --corner ff --at temp=0 --at fast_high=1 --samples 8 -j 2
```

With fast_high = 1 the stab bench holds fast at vdd, so the four pre-charge copies' gates hang on
`gate` and the T-switch is closed. The bench prints op_fast_mv, which reads 1080 to 1320 mV in those
runs and below 1 uV in the others.

## Phase margin

Phase margin in deg, f_u in kHz and gain margin in dB (stab.pm_deg, fu_khz, gm_db). A dash means that
the phase stays above -180 deg up to 100 MHz, so the bench gives no gain margin.

| point | fast | before pm | before f_u | before gm | after pm | after f_u | after gm |
|---|---|---|---|---|---|---|---|
| tt | low | 48.48 | 68.1 | - | 59.84 | 69.6 | 23.3 |
| tt | high | 47.06 | 67.9 | 32.8 | 58.30 | 69.4 | 22.1 |
| ss | low | 50.73 | 59.0 | - | 62.51 | 60.3 | 23.2 |
| ss | high | 49.50 | 58.8 | - | 61.18 | 60.2 | 21.7 |
| ff | low | 47.18 | 72.7 | 32.6 | 57.14 | 74.0 | 23.5 |
| ff | high | 45.52 | 72.4 | 28.1 | 55.32 | 73.7 | 22.7 |
| ff, 0 C | low | 45.43 | 84.1 | - | 56.85 | 86.1 | 23.0 |
| ff, 0 C | high | 43.80 | 83.8 | 30.1 | 55.07 | 85.8 | 21.9 |
| ss, 100 C | low | 51.35 | 52.6 | - | 62.02 | 53.6 | 24.2 |
| ss, 100 C | high | 50.08 | 52.5 | 35.0 | 60.66 | 53.5 | 22.8 |
| ff, 1.08 V | low | 47.86 | 69.6 | 33.4 | 57.36 | 70.7 | 24.4 |
| ff, 1.08 V | high | 46.23 | 69.2 | 28.5 | 55.59 | 70.4 | 23.4 |
| ss_bcs | low | 47.41 | 77.2 | - | 57.84 | 78.7 | 24.4 |
| ss_bcs | high | 45.88 | 76.9 | 30.9 | 56.19 | 78.4 | 23.0 |
| ff_wcs | low | 50.48 | 55.4 | - | 61.74 | 56.6 | 23.1 |
| ff_wcs | high | 49.14 | 55.3 | 33.4 | 60.28 | 56.4 | 22.0 |

The worst point is ff, 0 C with fast high. Its 8 fixed-seed mismatch samples (seed 1) give 54.85 to
55.25 deg after the change, around the nominal 55.07 deg. No sample run was made on fcc5276.

The rows pm_ends and pm_fast of signoff/fouref.toml cover 0 and 100 C at every corner, with fast low and
high. `signoff sim signoff/fouref.toml stab -j 2` runs them with the locked row pm, after the change:

| row | limit (deg) | least (deg) | where |
|---|---|---|---|
| pm | at least 45 | 57.14 | ff |
| pm_ends | at least 50 | 56.85 | ff, 0 C |
| pm_fast | at least 50 | 55.07 | ff, 0 C, fast high |

## Other rows after the change

| run | corner | figure | before | after |
|---|---|---|---|---|
| `signoff sim signoff/fouref.toml psrr -j 2` | ff (least of tt, ss, ff) | psrr_db (dB) | 38.41 | 38.82 |
| the same | ff, 100 C, 1.08 V (least of psrr_ends) | psrr_db (dB) | 38.21 | 38.63 |
| the same | tt | psrr_db (dB) | 41.80 | 42.75 |
| `signoff sim signoff/fouref.toml tc noise -j 2` | ff (worst) | tc_ppm (ppm/C) | 22.68 | 22.67 |
| the same | tt | noise.vn_uv (uV) | 49.83 | 49.83 |
| `signoff sim signoff/fouref.toml startup --corner ff --at fclk=1.2meg --at cload=50p -j 2` | ff, 10 us ramp | settle_us (us) | not run | 74.63 |
| the same | ff, 1 ms ramp | settle_us (us) | not run | 0 |
| `signoff sim signoff/fouref.toml startup --corner ss --at fclk=1.2meg --at cload=50p -j 2` | ss, 10 us ramp | settle_us (us) | not run | 90.73 |
| the same | ss, 1 ms ramp | settle_us (us) | not run | 29.15 |

ready_early is 0 in all four start-up runs. The psrr runs are extracted, tc is extracted and noise
comes from the schematic, as the rows define them.

PSRR rises by 0.4 to 1.0 dB at every point. Note that the stretch row psrr_stretch (40 dB) is missed at
ff both before (38.41 dB) and after (38.82 dB) the change. The before figure is the same circuit as
fcc5276, so the miss comes from that commit and not from this change.

## Options that were tried

These runs used scratch copies of the op-amp at ff, 0 C with fast high, on the schematic (`--schematic`),
where the 8-unit resistor gives 45.94 deg. The schematic reads about 2 deg above the extracted core.

| change | pm (deg) | f_u (kHz) | gm (dB) |
|---|---|---|---|
| Rz 4 units | 44.64 | 85.4 | 25.3 |
| Rz 12 units | 47.25 | 85.6 | 28.2 |
| Rz 16 units | 48.59 | 85.7 | 27.7 |
| Rz 24 units | 51.32 | 86.0 | 24.6 |
| Rz 32 units | 54.12 | 86.6 | 21.4 |
| Rz 40 units (kept) | 57.01 | 87.3 | 18.6 |
| Rz 48 units | 59.96 | 88.2 | 16.1 |
| M7 30 units (3 uA in the second stage) | 46.63 | 85.2 | 28.6 |
| Cc 42 um square (2.6 pF) | 52.49 | 54.7 | 34.5 |
| Cc 36 um square, Rz 24 units | 55.44 | 67.7 | 24.9 |
| Cc 42 um square, Rz 16 units | 55.82 | 54.9 | 29.8 |

More current in the second stage gave less than 1 deg, so the pole at `gate` is not what sets the
margin, even with the copies' 5 pF on it. A larger Cc lowers f_u, which costs supply rejection between
f_u and the filter and slows the start-up, while the load mirror's pole-zero pair near 30/60 kHz takes
back part of the gain. The resistor keeps f_u and both stages' currents. 40 units were kept over 32 for
about 3 deg more at the worst point, with the gain margin still above 20 dB on the extracted core.

The planted fault tests/faults/miller_cap_tiny.patch still applies and is still caught. In a copy with
the patch and `make layout`, `signoff sim signoff/fouref.toml stab --corner tt` gives 17.80 deg (row pm,
at least 45), f_u 264 kHz.

`make layout` and `signoff run signoff/fouref_core.toml --only drc,lvs` pass on aeaeca3.
