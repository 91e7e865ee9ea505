# CI's run time

CI builds everything, then runs `signoff run` on each configuration in signoff/. The main configuration,
signoff/fouref.toml, runs in front on every core. The project's own tests, the rule script and the other
configurations run one after another behind it at nice 5 on a quarter of the cores, so they take the
cores that the main one leaves idle (Makefile, target `test`). The specification aims CI at 30 minutes,
and a run past 120 minutes does not land.

## The run of commit 226623e

`CI=true bash .ci/run` on a clean clone of commit 226623e, with a read-only copy of the shared folder
beside it as CI has it and nothing else, on 8 cores, ran from 22:46:26 to 23:24:53 (2307 s, 38.5
minutes) and exited 0. Every configuration ended with SIGNOFF PASS, and signoff/pending was empty.

| stage | start | minutes |
|---|---|---|
| packages, tool checks, build | 22:46:26 | 0.3 |
| signoff/fouref.toml: rows (spec) | 22:46:42 | 34.3 |
| signoff/fouref.toml: the four planted faults | 23:21:00 | 3.9 |
| behind it: unit tests (329 passed), then `make rules`'s script | 22:46:42 | 4.2 |
| behind it: signoff/fouref_cross.toml | 22:50:55 | 28.7 |
| behind it: signoff/fouref_top.toml | 23:19:39 | 3.4 |
| behind it: fouref_bias, fouref_core, fouref_switches | 23:23:04 | 1.8 |

The same command on a clean clone of commit 51a89b8, which changed only doc/ after 226623e, ran from
23:32:04 to 00:10:28 (2303 s, 38.4 minutes) and exited 0, every configuration SIGNOFF PASS: 34.5
minutes of rows and 3.7 minutes of faults, the unit tests (329 passed) and signoff/fouref_cross.toml
behind it from 23:32:17 and 23:35:47. Every row's figure at every corner and sample was the same as in
the run of 226623e (spec/values.csv of both runs, 255 values).

The same command on a clean clone of commit 7d26989, which changed only doc/ and comment lines of
scripts/gen_core.py after 2532529 (the typed-out netlists are the same), ran from 08:46:09 to 09:27:50
(2501 s, 41.7 minutes) and exited 0, every configuration SIGNOFF PASS, signoff/pending empty. This is
past the 40 minutes that CI must keep to. The rows took 33.6 minutes, as before; the planted faults took
7.8 minutes where they had taken 3.9 and 3.7. In trim_bits_swapped the trim bench ran its ff corner
after tt and ss had ended, and each of its eight codes took 20 to 40 s of gmin stepping; the same deck
alone on the idle machine took 164 s for the eight codes, about 20 s each. The lane behind ran
signoff/fouref_cross.toml in 29.4 minutes and the three blocks in 4.9 minutes (1.8 in the run of
226623e), and ended with the main one. Every configuration's spec/values.csv gave the figures of the
README's results table (each row's worst and range read against it).

| stage | start | minutes |
|---|---|---|
| packages, tool checks, build | 08:46:09 | 0.3 |
| signoff/fouref.toml: rows (spec) | 08:46:27 | 33.6 |
| signoff/fouref.toml: the four planted faults | 09:20:05 | 7.8 |
| behind it: unit tests (329 passed), then `make rules`'s script | 08:46:27 | 3.1 |
| behind it: signoff/fouref_cross.toml | 08:49:32 | 29.4 |
| behind it: signoff/fouref_top.toml | 09:18:56 | 4.0 |
| behind it: fouref_bias, fouref_core, fouref_switches | 09:22:54 | 4.9 |

The run folders of signoff/fouref.toml's rows in the run of 226623e held these times, each from the first to the last file
time of its folder. They count the time a run waited for a core as well as its CPU time, so they are
an upper bound on the CPU time.

| bench | runs | minutes, summed | longest run (min) |
|---|---|---|---|
| op | 34 | 80.2 | 2.7 |
| startup | 32 | 61.4 | 2.4 |
| coldstart | 53 | 24.9 | 0.6 |
| trim | 53 | 24.6 | 2.0 |
| trim_span | 10 | 18.7 | 2.4 |
| reenable | 3 | 15.1 | 5.2 |
| model | 3 | 10.6 | 4.0 |
| psrr | 15 | 9.1 | 4.1 |
| stab | 15 | 8.7 | 1.0 |
| droop | 3 | 6.2 | 2.1 |
| others (tc, idd, flow, noise, bias_start, seq) | 12 | 6.3 | 1.4 |
| all rows | 234 | 265.8 | |

The planted faults' run folders held 11.6 minutes, signoff/fouref_top.toml's 5.0 minutes and
signoff/fouref_cross.toml's 56.1 minutes, the last inflated by its low priority: its eight start-up
runs took 3 to 7 minutes each, against about 2 at full priority. The simulations' CPU time was not
measured directly. 38.5 minutes on 8 cores hold at most 308 CPU minutes, of which the unit tests,
DRC, LVS, extraction and the flow took a part, and the cores were not all busy while the faults ran.
The simulations took between about 260 and 300 CPU minutes, more than the 250 that were aimed at.
The op and startup benches' 66 whole-circuit transients take most of it, and each pays about 4,300
time steps for the sequencer's 143 clock periods before ready (startup at tt, 10 us ramp: 4,231 of
its 5,245 points lie between 10 and 150 us). Each of the clock's 5 ns edges is a breakpoint, at which
ngspice cuts its step and then grows it again.

## What was changed

Each change was tried on signoff's own decks at tt, copied from the run folders of `signoff sim
signoff/fouref.toml BENCH --corner tt --samples 0` on commit 422d42a and on the working tree of commits
74a70e5 and 226623e, edited by hand and run alone in plain ngspice with one thread
(`SPICE_USERINIT_DIR=$PWD /usr/bin/time ngspice -b run.sp`). The times are user CPU seconds. The
trials ran side by side with other simulations on the same machine, so they agree to about 10%.

| deck at tt | change | CPU s | figure |
|---|---|---|---|
| op, as at 422d42a | none | 270 | vref_mv 500.629 mV |
| op | xtrtol = 7, clock stopped after ready | 180 | 500.611 mV |
| op | the same, reltol = 1e-3 | 141 | 500.577 mV |
| op | xtrtol = 7, clock stopped, record to 201 us, window 180 to 200 us | 161 | 500.678 mV, `meas avg` reading high |
| op | the same, reltol = 1e-3 | 130 | 500.728 mV, `meas avg` reading high |
| op | the same, means from the running integral (the committed deck) | 124 | 500.578 mV |
| op | the committed deck with the ripple from 140 us in place of 120 us | 120 | 500.501 mV, pin -4.5 mV: not adopted |
| startup, 10 us ramp, as at 422d42a | none | 178 | settle_us 61.507 |
| startup, 10 us ramp | xtrtol = 7, clock stopped | 95 | 61.506 |
| startup, 10 us ramp | the same, steps of up to 2 us | 86 | 61.506 |
| startup, 10 us ramp | the same, reltol = 1e-3 | 93 | not adopted |
| startup, 1 ms ramp, as at 422d42a | none | 302 | 0 |
| startup, 1 ms ramp | xtrtol = 7, clock stopped | 143 | 0 |
| startup, 1 ms ramp | the same, steps of up to 2 us | 110 | 0 |
| startup, 1 ms ramp | the same, reltol = 1e-3 in place of 2 us steps | 128 | not adopted |
| startup, 1 ms ramp | 2 us steps and reltol = 1e-3 | 101 | not adopted |
| droop | xtrtol = 7, clock stopped, steps of up to 2 us | 116 | droop_mv 0.4803 (0.4796 before) |
| reenable | the same | 267 | settle_us 63.19, idd_pd_na 30.49 (the same before) |
| trim, one operating point at code 0 | KLU in place of Sparse | 6.6 against 13.6 | not adopted: KLU lost code -3's operating point (doc/failures.md) |
| trim, ff, code +1 | 27 C directly in place of a sweep from 100 C | 13 against 321 | 5 uV apart |

These were adopted:
- `set xtrtol=7` in the four decks with the sequencer. ngspice otherwise lowers trtol to 1 for the
  whole circuit because of the XSPICE devices, whose edges are breakpoints anyway.
- The clock stops 8 periods after the last rise of ready (doc/measurements.md, "The clock and the
  solver in the whole-circuit benches"). Between ready and the end of a record no output of the
  sequencer changes, so the edges after it only cost time steps.
- Steps of up to 2 us in startup, droop and reenable. The clock's and the rail's edges still cut the
  step, so only the 1 ms ramp, the power-down and the records after the clock stops take longer steps.
- reltol = 1e-3 in the op bench alone, where the ripple's edges set the steps. On the start-up decks
  it gained 2 to 8% and was not adopted.
- The op bench's window of 180 to 200 us (20 periods of the ripple, 60 us after it starts) in place
  of 180 to 240 us, with its means from ngspice's running integral. `meas avg` read the rippled vraw
  up to 0.07 mV high (doc/failures.md). In a record to 241 us at tt (reltol 1e-4), the trapezoidal
  means of vraw over 160 to 180, 180 to 200, 200 to 220 and 220 to 240 us were 500.6084, 500.6111,
  500.6110 and 500.6121 mV, so the ripple's shift of the DC value has settled 40 us after the ripple
  starts. With the ripple from 140 us, 12 us before the pre-charge is released, the pin moved by
  4.5 mV, so the ripple stays at 120 us. The committed deck's integral gave 500.578 mV at tt, and the
  trapezoidal mean of its written vraw over the window 500.5781 mV.
- The trim bench solves the test point at 27 C directly (doc/failures.md). At ff, one code's sweep
  from 100 C had taken 4.7 minutes and made the code table the last run of the rows and of the faults.
- The configurations other than the main one run behind it at a lower priority. In the run of commit
  c80b006, which ran them beside it at full priority and the unit tests before it, CI took 45.7
  minutes: 36.2 minutes of rows and 7.7 minutes of faults.

These were tried and not adopted: reltol = 1e-3 on the start-up decks (above), the ripple from 140 us
(above), KLU in the trim bench (doc/failures.md), and a nodeset with the extracted core's names in the
trim bench, which left its operating point in gmin stepping (12.3 s against 13.6 s). Not tried: the
clock stopped between the first ready and en's second rise in reenable, about 100 of its 430 clock
periods in 3 runs, for which the clock would have to be two sources.

The start-up record at tt with the 10 us ramp was read against the one of commit 422d42a, both written
by the startup bench (signoff sim on 422d42a and on the working tree that became 74a70e5, whose deck is the
committed deck), on a common grid of 40,000 points. From 170 us on, after the clock has stopped, vraw
agrees within 2 uV and vref within 21 uV. The larger differences lie where the two records place their
points differently across fast edges: vraw 6.7 mV apart at 55.8 us as POR's pull meets the pre-charge,
and 2.4 mV at 151.5 us, the release. The committed deck writes 5,023 points against 10,928.

Every "timestep too small" recorded in doc/failures.md was met again in the run of commit 226623e or
in a run of its own: the start-up at ff with the 1 ms ramp and the clock at 1.2 MHz is the row
ready_early_mismatch (8 samples, extracted blocks, passed), and the failing case's own command on the
schematic, `signoff sim signoff/fouref.toml startup --corner ff --at fclk=1.2meg --at tramp=1m --at
cload=0 --schematic --samples 8` on commit 226623e, finished the nominal run and all 8 samples with
ready_early 0 in each. The reenable run at ff is in the row reenable, and the coldstart and model
decks did not change.

## Figures before and after

"Before" is the datasheet's table from the CI run of commit c7f0c12, whose run folders of
signoff/fouref.toml printed the same figures as those of commit b12d6b3, the last circuit change before
422d42a. "After" is the run of commit 226623e. Every figure is from the extracted blocks. A change is
set against a tenth of the row's margin at that corner, the smallest margin in the row.

| row | corner | before | after | change | a tenth of the margin |
|---|---|---|---|---|---|
| vref_typ (mV) | tt | 500.63 | 500.578 | -0.05 | 0.44 |
| vref (mV) | tt / ss / ff | 500.63 / 501.79 / 501.77 | 500.578 / 501.744 / 501.721 | -0.05 each | 1.3 |
| ibias (nA) | tt / ss / ff | 203.1 / 159.2 / 284.9 | 203.08 / 159.21 / 284.91 | 0 | 1.9 |
| idd (uA) | tt | 6.28 | 6.271 | -0.01 | 0.17 |
| sigma (mV), 30 samples | tt | 3.40 | 3.404 | 0 | 0.26 |
| start_ff_low (mV) | ff, 1.08 V | 500.73 | 500.68 | -0.05 | 1.4 |
| startup (us), 10 us / 1 ms | tt | 61.5 / 0 | 61.51 / 0 | 0 | 13.5 |
| | ss | 64.6 / 16.6 | 64.57 / 16.59 | 0 | |
| | ff | 59.9 / 0 | 59.90 / 0 | 0 | |
| startup_ends (us), 0.8 MHz, 10 us / 1 ms | tt | 97.9 / 0 | 97.91 / 0 | 0 | 9.2 |
| | ss | 107.9 / 42.0 | 107.86 / 41.96 | 0 | |
| | ff | 90.6 / 0 | 90.60 / 0 | 0 | |
| startup_ends (us), 1.2 MHz, 10 us / 1 ms | tt | 78.5 / 0 | 78.46 / 0 | 0 | |
| | ss | 87.2 / 25.5 | 87.17 / 25.47 | 0 | |
| | ff | 70.8 / 0 | 70.77 / 0 | 0 | |
| ready_early, ready_early_ends, ready_early_trim, reenable_ready_early | every corner and condition | 0 | 0 | 0 | |
| ready_early_mismatch, 8 samples | ff | 0 in every sample | 0 in every sample | 0 | |
| startup_trim (us), codes +3 / -4 | tt | 61.7 / 61.4 | 61.65 / 61.36 | 0 | 13.5 |
| | ss | 64.9 / 64.2 | 64.91 / 64.24 | 0 | |
| | ff | 60.0 / 63.7 | 59.98 / 63.68 | 0 | |
| droop (mV) | tt / ss / ff | 0.48 / 0.40 / 3.43 | 0.480 / 0.402 / 3.483 | +0.05 at ff | 0.15 |
| reenable (us) | tt / ss / ff | 63.2 / 64.2 / 61.9 | 63.19 / 64.23 / 61.98 | 0 | 13.6 |
| idd_pd (nA) | tt / ss / ff | 9.5 / 23.7 / 203.3 | 9.48 / 23.74 / 203.28 | 0 | 4.7 |
| bias_startup (us) | tt / ss / ff | 5.32 / 16.27 / 7.43 | 5.32 / 16.27 / 7.43 | 0 | 3.4 |
| tc (ppm/C) | tt / ss / ff | 9.54 / 4.24 / 14.79 | 9.54 / 4.24 / 14.79 | 0 | 4.5 |
| psrr (dB) | tt / ss / ff | 41.95 / 44.40 / 39.08 | 41.95 / 44.40 / 39.08 | 0 | 0.9 |
| psrr_ends (dB), worst of four | tt / ss / ff | 41.43 / 42.54 / 38.83 | 41.43 / 42.54 / 38.83 | 0 | 0.28 |
| noise, noise_res (uV) | tt | 50.4, 18.1 | 50.42, 18.14 | 0 | 35 |
| pm (deg) | tt / ss / ff | 59.2 / 61.9 / 56.7 | 59.24 / 61.88 / 56.68 | 0 | 1.2 |
| pm_ends (deg), worst of two | tt / ss / ff | 59.2 / 61.5 / 56.2 | 59.18 / 61.48 / 56.25 | 0 | 0.6 |
| pm_fast (deg), worst of two | tt / ss / ff | 57.9 / 60.4 / 54.7 | 57.86 / 60.36 / 54.75 | 0 | 0.47 |
| start_nopor (30 samples), start_nopor_ends (10 each), start_nopor_corners | tt / ss / ff | 1 | 1 | 0 | |
| start_nopor_clean | tt / ss / ff | 0 | 0 | 0 | |
| model (mV) | tt / ss / ff | 0.120 / 0.086 / 0.433 | 0.121 / 0.086 / 0.433 | 0 | 0.057 |
| model_trim (mV) | tt / ss / ff | 0.33 / 0.29 / 0.64 | 0.330 / 0.293 / 0.644 | 0 | 0.036 |
| trim_err (mV), 30 samples | tt | 1.64 | 1.640 | 0 | 0.036 |
| trim_err_ends (mV), 10 samples | ss / ff | 1.60 / 1.58 | 1.600 / 1.581 | 0 | 0.040 |
| trim_range (steps), mean -+ 3 sigma | tt | -3.48 / +2.47 | -3.482 / +2.474 | 0 | 0.10 |
| trim_range_ends (steps) | ss / ff | -4.31 / +2.33, -3.99 / +2.54 | -4.307 / +2.326, -3.987 / +2.538 | 0 | 0.019 |
| trim_linear (steps) | tt / ss / ff | 0.014 / 0.014 / 0.015 | 0.0142 / 0.0134 / 0.0151 | 0 | 0.023 |
| trim_span (mV), 10 samples | tt | 2.25 | 2.255 | 0 | 0.025 |
| seq_bench, seq_reset | - | 0, 0 | 0, 0 | 0 | |
| flow_drc, flow_setup (ns), flow_hold (ns) | - | 0, 78.84, 0.139 | 0, 78.84, 0.139 | 0 | |
| vref_top (mV) | tt / ss / ff | 501.11 / 502.47 / 501.85 | 501.105 / 502.466 / 501.854 | 0 | 1.3 |
| startup_top (us) | tt / ss / ff | 61.5 / 64.2 / 60.0 | 61.51 / 64.19 / 60.00 | 0 | 13.6 |
| vref_core (mV) | tt / ss / ff | 501.11 / 502.47 / 501.85 | 501.105 / 502.466 / 501.852 | 0 | 1.3 |
| ibias_block (nA) | tt / ss / ff | 202.5 / 158.5 / 285.0 | 202.53 / 158.50 / 285.01 | 0 | 1.8 |
| por_pull (uA) | tt / ss / ff | 4.52 / 4.13 / 4.95 | 4.519 / 4.129 / 4.947 | 0 | 0.023 |
| startup_cross (us), 0.8 MHz, 10 us / 1 ms | ss_bcs / ff_wcs | 90.5 / 24.5, 107.6 / 0 | 90.54 / 24.48, 107.57 / 0 | 0 | 9.2 |
| startup_cross (us), 1.2 MHz, 10 us / 1 ms | ss_bcs / ff_wcs | 64.9 / 0, 87.7 / 0 | 64.91 / 0, 87.66 / 0 | 0 | |
| ready_early_cross | ss_bcs / ff_wcs | 0 | 0 | 0 | |
| pm_cross (deg), fast low / high | ss_bcs / ff_wcs | 57.3 / 55.9, 61.2 / 60.0 | 57.29 / 55.94, 61.20 / 59.95 | 0 | 0.59 |

The rows of the op bench moved by -0.05 mV. In the trials at tt above, the deck of commit 422d42a read
500.629 mV, xtrtol = 7 with the clock stopped 500.611 mV, and reltol = 1e-3 500.577 mV, all with
`meas avg` over 180 to 240 us. The shorter window and the running integral then left it at 500.578 mV.
droop at ff moved by +0.05 mV, a third of a tenth of its margin. No other figure moved at the datasheet's
precision. The trim benches' code table and samples agree with the earlier sweeps from the corner's
temperature within 5 uV (doc/failures.md).
