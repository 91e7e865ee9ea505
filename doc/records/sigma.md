# VREF's untrimmed sigma

The specification asks for VREF's untrimmed sigma at tt from a fixed-seed mismatch run on the schematic.
The sigma row judges the op bench's first 30 samples. This record gives the figure from more draws of the
same bench, and the split by source from the sigma_parts bench. The target was 90 samples from three seed
sets. Only two seed sets (60 samples) were run, because each op sample took about 2 minutes on a shared
machine and the work had a time limit. The third set is the next step, and `make sigma-parts` runs it.

## How the samples are seeded

Sample k of a mismatch run is simulated with ngspice's seed k, so the default set is seeds 1 to 30, the
row's own samples. `signoff sim ... --seed S` draws another set, with seeds S * 10000 + k (20001 to 20030
for S = 2). Each run also simulates the nominal circuit, with seed 1 and no mismatch.

## Runs

All runs are at tt (1.2 V, 27 C) on the schematic, with the netlists of commit 9921d2a (the T-switch of
doc/records/idd.md), from the project's root:

```
signoff sim signoff/fouref.toml op --corner tt --schematic --samples 30 -j 1 --out build/runs/sigma_seed1
signoff sim signoff/fouref.toml op --corner tt --schematic --samples 30 --seed 2 -j 1 --out build/runs/sigma_seed2
signoff sim benches/sigma_parts.toml sigma_parts --corner tt --schematic --samples 30 -j 1 --out build/runs/sigma_parts_seed1
signoff sim benches/sigma_parts.toml sigma_parts --corner tt --schematic --samples 30 --seed 2 -j 1 --out build/runs/sigma_parts_seed2
python3 scripts/sigma_table.py build/runs/sigma_parts_seed1/spec/sigma_parts build/runs/sigma_parts_seed2/spec/sigma_parts \
    --op build/runs/sigma_seed1/spec/op build/runs/sigma_seed2/spec/op
```

The two op runs finished. The two sigma_parts runs were stopped at the time limit, with 15 complete
samples of the default set and 6 of set 2.

## Sigma of the op bench

| seed set | samples | sigma (mV) |
|---|---|---|
| default (the sigma row's samples) | 30 | 2.58 |
| 2 | 30 | 2.78 |
| both | 60 | 2.66 |

signoff printed 2.577 mV for the default set and 2.778 mV for set 2 as row sigma. Both sets lie within
the 13% that a sigma from 30 samples carries, and the 60-sample figure of 2.66 mV is the one the datasheet
can give beside the row's 2.58 mV. The row's limit is 6 mV.

## Split by source

The table comes from those 21 samples, so each sigma in it carries about 16% of its own uncertainty.

| source | sigma (mV) | share of the variance |
|---|---|---|
| npn areas (Q1 and Q2) | 2.02 | 43% |
| the op-amp's input pair | 1.42 | 21% |
| the output mirror's devices | 1.10 | 13% |
| the divider resistors R11, R12, R21, R22 | 1.01 | 11% |
| the op-amp's load mirror | 0.86 | 8% |
| the mirror's degeneration resistors | 0.45 | 2% |
| R0 | 0.28 | 1% |
| R3 | 0.22 | 1% |
| the rest, the op-amp's tail and second stage, the filter | 0.04 or less each | 0% |
| root sum of squares | 3.07 | |
| all sources together | 4.01 | |

The root sum of squares is 3.07 mV against 2.66 mV from the 60 op bench samples (+15%).

Note that the same seed does not give the same device values in the two benches. Sample 1 of the
default set reads 496.12 mV in the op bench and 504.75 mV with all sources in sigma_parts, and the first
six samples do not follow each other. The op bench also places the sequencer's buffers and the loads,
which draw their own mismatch, so the split is a separate estimate of the spread and not a split of the
op bench's own samples. With all sources, sigma_parts gives 4.01 mV from 21 samples against 2.66 mV from
the op bench's 60. That gap is larger than the two figures' uncertainty (about 16% and 9%) and is not
explained yet.
