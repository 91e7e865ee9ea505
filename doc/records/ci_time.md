# CI's run time

CI runs every row of signoff/fouref.toml on the extracted blocks, and most of its time goes to two
whole-circuit transients. In the CI run of commit 6743f44 (79 minutes on 8 cores), the run folders of
signoff/fouref.toml's benches held these CPU times, summed from the first and last file times of each
run folder:

| bench | runs | CPU minutes | longest run (min) |
|---|---|---|---|
| op | 34 | 154.7 | 5.7 |
| startup | 32 | 152.5 | 7.8 |
| trim | 53 | 33.3 | 5.1 |
| coldstart | 53 | 24.3 | 1.0 |
| trim_span | 10 | 22.5 | 3.4 |
| reenable | 3 | 20.9 | 7.2 |
| droop | 3 | 18.0 | 6.1 |
| model | 3 | 13.5 | 4.8 |
| stab | 15 | 8.8 | 0.9 |
| psrr | 15 | 7.1 | 1.3 |
| others (tc, idd, noise, bias_start, seq, flow) | 12 | 6.5 | 2.3 |

The op bench's runs are the sigma row's 30 mismatch samples and the four corner runs. Each simulates
240 us of the whole circuit with the sequencer, and takes about 15,600 time steps, most of them at the
clock's edges (480 edges of 5 ns), for about 17 ms a step on the extracted core (1,269 subcircuit
instances, 360 of them npn13G2, and 6,777 capacitors).

## Trials on the op bench's deck

The op bench's deck at tt from that CI run (build/signoff/fouref/spec/op/tt, with its extracted
cells.spice and signoff's .spiceinit) was run alone with ngspice 45, one thread, four trials side by
side, each in a copy of the folder:

```
cp -r build/signoff/fouref/spec/op/tt base        # and the same for each trial
cp build/signoff/fouref/spec/model/tt/.spiceinit base/
cd base && SPICE_USERINIT_DIR=$PWD /usr/bin/time -f "%e s" ngspice -b run.sp > out.log 2>&1
```

| trial | change to the deck | time | time steps | VREF (mV) |
|---|---|---|---|---|
| base | none | 257 s | 15,582 | 500.622 |
| reltol | reltol = 1e-3 in the header's .option (1e-4 in signoff/fouref.toml) | 180 s | 10,064 | 500.595 |
| ripple edges | the rail's square ripple with 10 ns edges for 1 ns | 265 s | 15,010 | 500.623 |
| no dummies | the 72 dummy npn13G2 units taken out of cells.spice | 246 s | 15,582 | 500.622 |

Only the looser tolerance shortens the run much, by 30%. It was not adopted: the configuration has
run with reltol = 1e-4 since the first cut, every "timestep too small" in doc/failures.md was met and
mended with it, and rows such as trim_err (1.75 mV against 2 mV) and model (0.43 mV against 1 mV)
have little room for a shift of the solution, so a change would need every bench rerun at every
corner first. The dummies are drawn and extracted, so they stay in the netlist. No trial brings CI near
40 minutes: that would take about half of the CPU time, which only fewer mismatch samples or shorter
records would give, and both would weaken rows.

## The CI run of commit c7f0c12

With fouref_bias and fouref_switches drawn and extracted, the CI run of commit c7f0c12 took 101
minutes on 8 cores: 2.5 minutes of build and unit tests, 85 minutes for signoff/fouref.toml (its rows
74 minutes, its four planted faults 11 minutes, with at most two simulations running at a time), 8
minutes for signoff/fouref_cross.toml, 4 minutes for signoff/fouref_top.toml and under a minute for
each block's own configuration. The run folders of signoff/fouref.toml's rows held these CPU times,
summed in the same way as above:

| bench | runs | CPU minutes | longest run (min) |
|---|---|---|---|
| startup | 32 | 196.2 | 9.6 |
| op | 34 | 190.9 | 6.4 |
| trim | 53 | 49.0 | 9.7 |
| coldstart | 53 | 30.4 | 0.8 |
| reenable | 3 | 28.8 | 10.2 |
| droop | 3 | 24.1 | 8.2 |
| trim_span | 10 | 23.3 | 2.9 |
| model | 3 | 11.0 | 4.3 |
| psrr | 15 | 10.3 | 4.5 |
| stab | 15 | 10.1 | 1.2 |
| others (tc, idd, flow, noise, bias_start, seq) | 12 | 6.1 | 1.2 |

That is about 580 CPU minutes against about 460 in the run of 6743f44: the two blocks' extracted
wiring (717 and 280 fF, about 300 capacitors in each netlist) slows every whole-circuit transient by about a
quarter. 580 CPU minutes on 8 cores cannot take less than about 73 minutes, so the aim of about 40
minutes for the whole of CI is not met, and no change was made for it, for the reasons above.

The next CI run, of commit b12d6b3, whose passives crossings also simulate the extracted bias generator
and switches, took 107 minutes: 91 minutes for signoff/fouref.toml and 9 minutes for
signoff/fouref_cross.toml, with the same figures in every run folder of signoff/fouref.toml.
