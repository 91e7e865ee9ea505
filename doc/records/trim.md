# The trim's recorded runs

These runs back the datasheet's "Trim" section where CI has no row. Each was run from the project's root
with `make layout` built first, so every run but the schematic ones simulates the extracted core with
fouref_bias and fouref_switches as schematics.

## The switches over temperature

R3's segment switches must not tilt VREF over temperature through their on-resistance, nor move it at
100 C through their leakage. The tc bench ran at code 0 (two switches on, one off), code +3 (all three
off) and code -4 (all three on) on commit 9f210b1, on the schematic:

```
signoff sim signoff/fouref.toml tc --corner tt,ff --schematic --samples 0 --at trim=0,3,4 -j 1 --out build/runs/tc_codes
```

| corner | code | VREF over 0 to 100 C (mV) | box (mV) | box TC (ppm/C) |
|---|---|---|---|---|
| tt | 0 | 500.60 to 501.09 | 0.49 | 9.79 |
| tt | +3 | 510.24 to 510.77 | 0.53 | 10.41 |
| tt | -4 | 487.62 to 488.07 | 0.45 | 9.11 |
| ff | 0 | 501.56 to 502.29 | 0.73 | 14.54 |
| ff | +3 | 511.29 to 511.99 | 0.70 | 13.78 |
| ff | -4 | 488.50 to 489.25 | 0.75 | 15.54 |

The box changes by at most 0.05 mV from one code to another, whether the switches are on or off, so
their on-resistance and their leakage at ff and 100 C stay below that.

With 4 um switches (commit 9733cde, schematic, tc at ff) the box at code 0 was 0.77 mV and the steps ran
from 3.09 to 3.45 mV at tt (trim, extracted), which is why the switches are 12 um now (doc/failures.md).

## The pre-charge at every code

The copies pre-charge vref into R3/N, whose own segments follow the code. The startup bench ran at codes
0, +3 and -4 with a 10 us ramp, 1 MHz and no load, on commit 9a7225d (the switches as now, the trim's
aim at 500 mV, which the start-up does not use):

```
signoff sim signoff/fouref.toml startup --corner tt,ss,ff --samples 0 --at trim=0,3,4 --at tramp=10u \
    --at fclk=1meg --at cload=0 -j 6 --out build/runs/startup_trim
```

| corner | code | VREF 0.2 us before fast falls (mV) | final (mV) | landing | settle_us | ready_early |
|---|---|---|---|---|---|---|
| tt | 0 | 499.86 | 501.15 | -0.26% | 61.5 | 0 |
| tt | +3 | 509.34 | 510.83 | -0.29% | 61.7 | 0 |
| tt | -4 | 486.98 | 488.13 | -0.24% | 61.4 | 0 |
| ss | 0 | 501.19 | 502.48 | -0.26% | 64.9 | 0 |
| ss | +3 | 510.57 | 512.15 | -0.31% | 65.2 | 0 |
| ss | -4 | 488.39 | 489.47 | -0.22% | 64.5 | 0 |
| ff | 0 | 500.44 | 501.99 | -0.31% | 59.9 | 0 |
| ff | +3 | 509.98 | 511.68 | -0.33% | 60.0 | 0 |
| ff | -4 | 487.44 | 488.99 | -0.32% | 63.7 | 0 |

The landing moves by at most 0.09% between codes at one corner. CI holds codes +3 and -4 at every
corner in the rows startup_trim and ready_early_trim.

## The trimmed VREF over temperature and supply, before and after the aim

The trim_span bench trims each sample at 27 C and 1.2 V, then sweeps 0 to 100 C at 1.08, 1.2 and 1.32 V.

```
signoff sim signoff/fouref.toml trim_span --corner tt --samples 0 -j 1 --out build/runs/span_nom
signoff sim signoff/fouref.toml trim_span --corner tt --samples 10 -j 5 --out build/runs/trim_span_tt
```

The nominal circuit (commit 9a7225d) reads 501.10 mV at 27 C and 1.2 V, and 500.21 to 501.26 mV over the
sweep: 0.89 mV below (100 C, 1.08 V) and 0.16 mV above (45 C, 1.32 V). With the trim aimed at 500 mV the
10 samples spanned at most 2.69 mV from 500 mV (sample 6, at 100 C and 1.08 V), above the row's 2.5 mV.
Aimed at 500.35 mV, the centre of the nominal band, the same samples span at most 2.09 mV (commit
9f210b1, `--out build/runs/trim_span_aim`). CI's row trim_span holds the latter.

In CI's trim_span run of commit 6743f44, VREF of the 10 samples moved by at most 0.091 mV over the first
step of each 1.2 V sweep (27 to 36.1 C and 27 to 18 C), the figure the datasheet gives for the production
test's temperature.
