# Measurements

Each bench prints its figures as `name = number` lines, from ngspice's own `.meas` and control lines. Two
benches add figures from `scripts/settle.py`, and the noise bench from `scripts/noise_share.py`, which
their `post =` step runs after ngspice (read `signoff help spec`, "Scripts"). This page defines every figure, so that you can read a run's log and check a
result by hand. The datasheet lists what each bench runs.

## Bench figures

The linear benches (tc, psrr, noise, stab) print their figure only when the operating point is alive,
with VREF within 450 to 550 mV and the supply current at least 3 uA. They also print op_vref_mv and
op_idd_ua, the operating point that the guard judged.

| figure | bench | definition |
|---|---|---|
| `vref_mv` | op | VREF's DC value: the mean of vraw, the output filter's input, over 180 to 200 us |
| `vref_pin_mv` | op | the mean of v(vref), the pin, over the same window |
| `ibias_na` | op | mean current into the ibias load over the same window |
| `idd_ua` | op | mean supply current of everything on the rail (the IP, the sequencer's buffers and the loads' gates) |
| `ready_ok` | op | 1 if ready is high at 180 us, else 0 |
| `settle_us`, `ready_us`, `ready_early`, `vref_final_mv` | startup, reenable | from scripts/settle.py, defined below |
| `vref_release_mv` | startup | VREF 0.2 us before fast falls, the pre-charge's own error |
| `t_release_us` | startup | the time at which fast falls through half the rail |
| `droop_mv` | droop | the largest deviation of VREF, up or down, from its value at the droop's start, over the 300 us from the droop's start |
| `droop_up_mv`, `droop_down_mv` | droop | the two sides of `droop_mv` |
| `vref_pre_mv`, `vraw_end_mv` | droop | VREF at the droop's start, and vraw 0.1 us before the run's end |
| `alive` | coldstart | 1 if vraw is within 450 to 550 mV and the supply current is at least 3 uA at 150 us, else 0 |
| `vraw_mv`, `vref_mv`, `idd_ua` | coldstart | vraw, VREF and the supply current at 150 us |
| `dips` | coldstart | how often vraw falls below 450 mV after it first reached 450 mV: one for each relaxation of the start, 0 for a clean start |
| `err_mv` | model | largest difference of the model's VREF from the whole circuit's (extracted core) over 0 to 100 C in 5 C steps |
| `vbe_fit_uv` | model | largest residual of the two npn arrays' fitted VBE over their test currents and temperatures |
| `vos_uv`, `mirror_out`, `bleed_na` | model | fitted op-amp offset V(inm) - V(inp), mirror ratio M10 and bleed into node a, at 27 C |
| `filter_hz` | model | corner of the output filter, vraw to vref |
| `psrr_fit_db` | model | largest error of the three-band rejection fit against the whole circuit's .ac, 1 Hz to 10 MHz |
| `psrr_model_db`, `psrr_core_db` | model | least rejection of the fitted filter and of the whole circuit over the same points |
| `settle_us` | bias_start | the time from pd's fall until ibias comes and stays within 5% of its final value |
| `ibias_na`, `idd_ua` | bias_start | the final ibias, and the block's whole final supply current with ibias |
| `iown_na` | bias_start | the block's own current, `idd_ua` less `ibias_na` |
| `tc_ppm` | tc | (max - min) / (mean x 100 C) x 1e6 of VREF over both sweeps, with 25 C counted twice in the mean |
| `vref_min_mv`, `vref_max_mv`, `idd_min_ua` | tc | VREF's extremes and the least supply current over both sweeps |
| `psrr_db` | psrr | the least rejection -20 log10 \|v(vref) / v(vdd)\| from 10 Hz to 10 MHz, against the IP's own supply pin |
| `psrr_1k_db`, `psrr_100k_db`, `psrr_5meg_db` | psrr | the rejection at 1 kHz, 100 kHz and 5 MHz |
| `vn_uv` | noise | ngspice's integrated output noise of vref from 1 Hz to 100 kHz, rms |
| `vn_total_uv`, `vn_rppd_uv`, `vn_rhigh_uv`, `vn_nmos_uv`, `vn_pmos_uv`, `vn_npn_uv`, `vn_other_uv` | noise | from scripts/noise_share.py: the total again, and the share of each kind of kit cell, rms (below) |
| `vn_res_uv` | noise | the rppd and rhigh units' share together, rms |
| `pm_deg` | stab | 180 deg + phase(T) where \|T\| = 1, the phase unwrapped from the lowest frequency |
| `fu_khz` | stab | the frequency where \|T\| falls through 1 |
| `gm_db` | stab | -\|T\| in dB where the phase reaches -180 deg, absent if it never does below 100 MHz |
| `dc_loop_gain_db` | stab | \|T\| at 10 Hz |
| `t_dis_us` ... `t_ready_us` | seq_cosim | the 50% crossing of each output's edge, in us from t = 0 |
| `order_ok` | seq_cosim | 1 if dis rises, pd falls, por rises, fast rises and ready rises in that order, else 0 |
| `failures` | seq | failed checks of the sequencer's testbench around the model (below) |
| `unknown_outputs` | seq | outputs of the sequencer that are X or Z in the reset test (below) |
| `vref_GROUP_mv` | sigma_parts | VREF at the operating point with the mismatch of one group of devices (all, npn, pair, load, ...) |

Note these points when you read the figures:
- The op bench ends long before the output filter (Rf Cf, 0.55 to 1.3 ms, measured on the startup
  records' tails) has settled: at 200 us the pin still holds up to about 1 mV of the pre-charge's error.
  `vref_mv` therefore reads vraw, the filter's input, which equals VREF at DC but for the leakage into
  vref times Rf. An .op of the noise bench's fixture on the schematic put vraw 0.06 / 0.02 / 0.22 mV
  above vref at tt / ss / ff, so `vref_mv` reads high by that much. `vref_pin_mv` is the pin's mean.
- The startup and reenable records end 300 and 250 us after their origins, with VREF still falling
  with the output filter by up to 2.4 mV at tt with the 1 ms ramp. Their `post` steps take the final
  value from vraw (`--final-from`, below) and check that vraw has settled (`--tau 1.6e-3`, the output
  filter's time constant at its slowest, wcs rhigh and cmim at 0 C, as the cap).
- In bias_start, final values are means over the last 10 us. No `settle_us` is printed when there is no
  final current, when the error over the last 20 us is not under 1%, or when the last 5% crossing comes
  before pd's fall. The few ns of the two inverters fall inside the figure. With `dis_on = 0`, dis never
  rises and only the standing start-up current can start the loop.
- The droop bench prints no figure unless ready is high at the droop's start and the core is alive at the
  end. Its parameter `offset` shifts the threshold of the op-amp's inp-side input device, and `make droop`
  takes +1 mV and -1 mV.
- coldstart judges vraw rather than vref, because without the pre-charge vref follows the output filter.
- The op bench takes its means as differences of ngspice's running integral (`integ`) at 180 and
  200 us, divided by 20 us. On the op deck at tt, `meas avg` over the same window read vraw 0.07 mV
  above the trapezoidal mean of the written record, which the integral matches. The window holds 20
  whole periods of the ripple and starts 60 us after the ripple does. In a record run on to 241 us at
  tt, the means of vraw over 160 to 180, 180 to 200, 200 to 220 and 220 to 240 us agreed within
  4 uV, so the ripple's shift of the DC value has settled before the window opens
  (doc/records/ci_time.md).
- The noise bench writes ngspice's itemised integrated noise (`print all` of the noise2 plot) to
  noise_items.txt for scripts/noise_share.py (below).
- The psrr source sits behind the 10 ohm source impedance, so the rejection is taken against v(vdd), the
  IP's own pin.

### stab

The stab bench wraps fouref_open with a 0 V source vprb from the op-amp's output oa to the mirror's gate
node g, and a current source iprb into g. This probe breaks nothing at DC. Two .ac runs give the loop's
two-port at the break, the voltage injection (vi = 1, ii = 0) and the current injection (vi = 0, ii = 1).
With B = v(g) and A = the current from oa into g in the first run, and D = v(g) and C = that current in the
second, the return ratio is

    T = (2 (B C - A D) + B - C) / (2 (A D - B C) + 1 + C - B)

which equals (y12 + y21) / (y11 + y22) of the break and is positive at low frequency for negative
feedback.

## The clock and the solver in the whole-circuit benches

The op, startup, droop and reenable benches share benches/startup.inc, which drives clk through 1 kohm
with 5 ns edges. The clock stops 8 periods after ready rises for the last time. ready rises on the
143rd rising edge after en (2 edges to synchronise en, 1 to leave reset, then the 4, 32, 8 and 96
periods of the phases), so the source gives the pulses up to en's last rise, plus 151. In reenable the
count runs to en's second rise, so the clock runs through the second start.

Nothing analog sees the stop. clk drives only the sequencer's input bridge and 5 fF of wire load. In
its READY state the sequencer holds its outputs while en is high, and a low en resets it without a
clock, so no control and no buffer behind it moves. The clock keeps running in seq_cosim and in the
sequencer's testbench. The model bench's start-up deck has no clock, because it drives the controls
from sources.

The solver settings differ by bench, because their time steps are set by different events:

| bench | reltol | largest step | trtol |
|---|---|---|---|
| op | 1e-3 | 0.5 us | 7 |
| startup, droop, reenable | 1e-4 | 2 us | 7 |
| coldstart | 1e-4 | 0.1 us | 7 (no XSPICE devices) |

ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are present, unless
`set xtrtol` is given, so the four benches with the sequencer set it back to 7. The clock's and the
rail's edges are breakpoints, which cut the step whatever its limit, so the 2 us limit acts only where
nothing is clocked: the 1 ms ramp, the power-down of reenable and the records after the clock stops.
doc/records/ci_time.md gives each change's effect on the figures.

## The trim bench (trim, trim_span)

scripts/trim_bench.py runs the whole circuit on the linear benches' fixture (benches/fixture.inc) with
the trim pins driven by its own sources. The test point is 27 C and 1.2 V on every corner's process, and
it is solved directly, as a `.dc temp` sweep of the one point 27 C. trim_span's sweeps over temperature
start at the corner's own temperature. Each sweep must stay alive (VREF within 450 to 550 mV, supply
current at least 3 uA), or the bench fails and prints no figure.

| figure | bench | definition |
|---|---|---|
| `vref0_mv` | trim, trim_span | v(vref), the pin, at code 0 (pins 000), 27 C and 1.2 V |
| `code` | trim, trim_span | the production code: `need_steps` rounded half up and limited to -4 .. +3 |
| `need_steps` | trim, trim_span | (500.35 mV / `vref0_mv` - 1) / 0.645%: the trim's aim (AIM_MV in scripts/trim_bench.py) in design steps (TRIM_STEP in scripts/gen_core.py) |
| `vtrim_mv` | trim, trim_span | v(vref) at 27 C and 1.2 V after the pins are set to the code, in a second ngspice run |
| `err_mv` | trim, trim_span | abs(`vtrim_mv` - 500.35), the trim's error against its aim |
| `off_mv` | trim, trim_span | abs(`vtrim_mv` - 500) |
| `code_m4_mv` .. `code_p3_mv` | trim, nominal circuit only | v(vref) at each code, 27 C and 1.2 V (the code table) |
| `step_mv` | trim, nominal circuit only | (`code_p3_mv` - `code_m4_mv`) / 7 |
| `dnl_steps` | trim, nominal circuit only | the largest distance of a code's VREF from the line through codes -4 and +3, in `step_mv` |
| `span_err_mv`, `span_min_mv`, `span_max_mv` | trim_span | after the trim, sweeps from the corner's temperature up to 100 C and down to 0 C in steps of at most 10 C at 1.08, 1.2 and 1.32 V (the pins at the supply's level): the largest abs(VREF - 500 mV), and the lowest and highest VREF |

tests/test_trim_bench.py checks the code against known answers (both signs, rounding, both ends of the
range), the pins' two's complement for every code, the worst error in both orders, the code table's
linearity with a planted error and with bits 0 and 1 swapped, and that a missing, garbled or unended
record and a run without signoff's variables fail.

## The sequencer's testbench and reset test (seq)

The command bench `seq` runs `scripts/seq_bench.py`, which compiles two benches with Icarus Verilog 13
(`iverilog -g2012`) and runs them in vvp, once and with no analog corner. `benches/seq_bench.sv` drives
`rtl/fouref_seq.sv` with its default parameters and feeds its outputs to the real-number model
`rtl/fouref_model.sv`. `benches/seq_reset.sv` holds the sequencer alone. You can run the same with
`make seq`, which works in `build/seq`. Under signoff the script works in `$SIGNOFF_DIR`.

### Testbench checks

Every change of the outputs is judged 1 ps after it, against the outputs as they stood before it. A
failed check adds 1 to `failures` and prints a `FAIL:` line with the scenario and the time.

| check | rule |
|---|---|
| order | the outputs step RESET, DIS, BIAS, POR, FAST, READY (codes as in the datasheet), never to another code, X or Z |
| release | dis rises on the 3rd rising clock edge after en rises (SYNC + 1), or on the 2nd when en rises at the same instant as an edge |
| phase lengths | DIS, BIAS, POR and FAST last 4, 32, 8 and 96 rising edges |
| stopped clock | no output moves while the clock is stopped |
| power-down | 1 ps after en falls the outputs are RESET (pd = 1, all others 0), with or without a clock, and they leave RESET only with en high |
| ready | while ready is high, the model's VREF stays within 1% of its final value at the same temperature and supply |

The final value of VREF is measured at the start of the run. One start at each condition (27 C and 1.2 V,
0 C and 1.08 V, 100 C and 1.32 V) is held in READY until VREF moves by less than 10 uV in 500 us, for
at most 12 ms, and that VREF is the final value of the condition. The ready window opens as ready rises
and is judged when ready falls. A window with no final value known, a VREF that is NaN or infinite, and a
final VREF that never settles are failures too.

| scenario | condition | clock |
|---|---|---|
| start, settled as above | each of the three | 1.0 MHz |
| start | each of the three | 0.8 and 1.2 MHz |
| en released 0, 0.001, 0.25, 0.5, 0.75 and 0.999 of a period after a rising edge | 27 C, 1.2 V | 1.0 MHz |
| en dropped in each phase (in RESET after one edge with en high, and in FAST at a rising edge), then raised | 27 C, 1.2 V / 0 C, 1.08 V / 100 C, 1.32 V | 1.0 / 0.8 / 1.2 MHz |
| en low for 1 ns, 0.4 and 0.9 periods in DIS, BIAS, POR, FAST and READY (the 0.9 one spans a rising edge) | 27 C, 1.2 V | 1.0 MHz |
| en high for the same widths while en is low, then raised 0.2 periods later, or held low for 10 edges | 27 C, 1.2 V | 1.0 MHz |
| clock stopped for 2 ms in each phase (low and high by turns), then restarted | 27 C, 1.2 V | 1.0 MHz |
| clock stopped in each phase, en dropped and raised while it is stopped, then restarted | 27 C, 1.2 V | 1.0 MHz |

Every scenario starts with en low for 6 rising edges and runs on to READY, so every ready window in the
run is judged (61 windows in 54 scenarios). With the fake model of the tests below, the run covers
31 ms of simulated time and takes about 0.5 s. Each stop of 2 ms prints the model's VREF at its start and
end. The bench stops with `$fatal` after 200 ms of simulated
time, and then prints no summary.

### Reset test

Nine sequencers start together at time 0, one for each case, and each check reads all five outputs. 0+
is 1 ps after the event.

| case | stimulus | checks |
|---|---|---|
| 0 | en low from time 0, clock held low | 0+, 100 us |
| 1 | en low from time 0, clock undriven (Z) | 0+, 100 us |
| 2 | en low from time 0, clock running | 0+, after 1 and 11 rising edges |
| 3 | en falls in READY, clock stopped | 0+, 100 us later |
| 4 | en falls in READY, clock running | 0+, after 1 and 11 rising edges |
| 5, 6, 7 | en falls in DIS, BIAS, POR | 0+ |
| 8 | en falls in FAST at a rising edge | 0+ |

That makes 16 checks of 5 outputs. `unknown_outputs` counts those that are X or Z, and each is printed as
an `UNKNOWN:` line.

Note that the sequencer's reset acts on an edge of en. In the reset test en goes from X to 0 at time 0.
If your own testbench declares en with an initial value (`logic en = 0;`), Icarus makes no edge, and the
outputs stay X until the first rising clock edge.

### Failures of the script

The script prints the benches' lines on stderr as they come, and the two figures on stdout once both
benches have run. It exits 1 and prints no figure, with a last line `seq_bench.py: error: ...`, when:
- iverilog or vvp is not on the path, or a source (the model included) is missing;
- iverilog fails on either bench. Both are compiled before either runs;
- vvp exits non-zero, as after `$fatal` or a crash;
- a bench prints no summary line, more than one, a garbled one, or any line after it.

### Tests

`tests/test_seq_bench.py` runs the script on a copy of the benches and the sequencer, with a fake model
(`tests/cases/seq/fake_model.sv`) in place of `rtl/fouref_model.sv`. The fake settles to 500 mV at 27 C
with 20 uV/C, pre-charges to a set amount above final and can dip below final after the release.
- The clean copy gives `failures = 0` and `unknown_outputs = 0`, and the final values read 500.00, 499.46
  and 501.46 mV within 0.03 mV.
- Known-wrong sequencers: the planted fault (dis 2 edges after en), POR one edge long (only POR is
  reported), por's and fast's codes swapped, the state register's reset made synchronous
  (`unknown_outputs` = 25) and ready left at Z (`unknown_outputs` = 16). Each gives `failures` > 0.
- The ready band from both sides: a pre-charge 0.9% above final passes and 1.1% fails, a dip 0.8% below
  final passes and 1.2% fails. A VREF that is NaN for 20 us after the release, and a final VREF that is
  NaN, must fail.
- Inputs that must fail with no figure: the model or the reset bench missing, a garbled sequencer, the
  summary line missing, printed twice, garbled or not last, the watchdog's `$fatal`, and no Icarus on
  the path.

These tests were run with Icarus Verilog 13.0 and pytest 9.2.0, and all of them passed. The file runs in
about 17 s.

## settle.py

`scripts/settle.py` measures the start-up settling time of a signal (VREF for the `startup` row: within 1% of
final no later than 200 us after the supply is final, with supply ramps of 10 us and 1 ms).

    python3 scripts/settle.py start.txt --signal 'v(vref)' --supply 'v(vdd)' --ready 'v(ready)' \
        --band 0.01 [--final-window 50e-6] [--at-time T] [--origin 'v(en)'] \
        [--final-from 'v(xf.xo.vraw)'] [--tau 1.6e-3]

Quote the vector names in a shell, because of their parentheses. A relative file name is read from
`$SIGNOFF_DIR` when that variable is set, else from the current folder.

**Input.** This script reads one format only: the file that ngspice writes with

    set wr_singlescale
    set wr_vecnames
    wrdata start.txt v(vref) v(vdd) v(ready)

The first line holds the vector names, and the first of them is `time`. Every other line holds one number for
each name. Names are matched without regard to case, as ngspice treats them. ngspice-45 was run on
`tests/cases/rc_settle.sp` to confirm this layout. It writes a leading space and fields 16 characters wide, and
`time` is the only scale column.

**Definitions.** Times are in seconds in the file and in microseconds in the figures. Crossings are found by
linear interpolation between the simulator's points.

| term | definition |
|---|---|
| final window | the last `--final-window` seconds of the record (50 us by default) |
| final value | the time-weighted mean over the final window (trapezoids) |
| t_sup | the time from which the supply stays within 0.5% of its final value to the end of the record, i.e. it first reaches 99.5% and stays within 0.5% thereafter; the record's start if the supply is never outside |
| `settle_us` | the last time after t_sup that the signal is outside final*(1 +- band), minus t_sup. It is 0 if the signal is never outside the band after t_sup, and this zero is exact: the signal was inside from the moment the supply was final |
| `vref_final_mv` | the signal's final value, mV |
| `ready_us` | the time that ready first rises through half of the supply's final value, minus t_sup; negative if ready rose before the supply was final. If ready is already at or above that level at the first point, it counts as rising at the record's start |
| `ready_early` | 1 if ready rose before t_sup + settle (before the signal entered the band for good), else 0 |
| `v_at_mv` | with `--at-time T`: the signal at time T, linear between points, mV (VREF just before the pre-charge is released) |

**Measuring from en (`--origin`).** The `reenable` bench lowers en after the first start and raises it
again, and its row counts from that rise. With `--origin VECTOR`, the origin is the last time VECTOR rises
through half of the supply's final value, and it takes the place of t_sup in every figure. `settle_us` is
then the last time after the origin that the signal is outside its band, minus the origin. `ready_us` is
the first rise of ready at or after the origin, minus the origin, and it is 0 if ready is already high
there. `ready_early` compares that rise with the signal's entry into its band, searched from the origin
on. The supply need not settle within 0.5% in this mode. The script fails if VECTOR never rises, or if it
last rises inside the final window.

**The final value from another vector (`--final-from`).** A signal behind a slow filter can take
milliseconds to reach its final value while the filter's input is final within microseconds. With
`--final-from VECTOR` the final value is VECTOR's mean over the final window, and the window and `--tau`
tests below apply to VECTOR rather than to the signal. The signal must still end inside its band around
that value. The benches give vraw, the output filter's input, which equals VREF at DC but for the
leakage into vref times Rf (0.22 mV at most, at ff).

**Progress and failures.** The script reports each step on stderr (the record read, the origin, the
signal's entry into its band and ready's rise), one line each, and prints the figures on stdout. In each of
the cases below it exits 1, prints its reason as a last stderr line `settle.py: error: ...` and prints no
figure on stdout:
- the signal moves by more than band/4 of its final value, peak to peak, within the final window. Then it
  has not settled, and the record is too short to know the final value;
- with `--tau TAU`, the signal (or `--final-from`'s vector) still drifts at the end of the record by so
  much that a decay would carry it further than band/4: |slope| x tau, with the slope of a straight line
  fitted to the final window. tau is the tail's own time constant, window / ln(s1 / s2) from the slopes
  s1 and s2 of the two windows that end the record, and at most TAU; slopes of opposite signs or a slope
  that does not shrink give TAU. A slow exponential can move by less than band/4 within a 50 us window and
  still be far from its final value. It also fails when the record is shorter than two windows;
- the supply's final value is not positive, or the supply is not within 0.5% for good before the final window
  starts (it never settles);
- the signal's final value is 0, so a relative band has no width;
- ready never rises through half of the supply's final value;
- the file is missing or empty, or has no header or no `time` first column. It also fails if there is more than
  one `time` column (wr_singlescale not set), if a header lacks a named column or names it twice, if there are
  fewer than two time points, or if a line has the wrong number of fields, a non-numeric or non-finite field, or
  is blank (several plots or sweeps in one file);
- the time column goes backwards. Equal successive times are accepted;
- the record is shorter than the final window, `--band` lies outside (0, 1), `--final-window` is not positive,
  or `--at-time` falls outside the record.
Wrong arguments exit 2 (argparse).

**Limits.**
- The final value is a mean over the end of the record. The deck must run long enough for the signal to be
  flat there: at least the expected settling time plus the window. The band/4 test refuses a record that is too
  short rather than reporting a settling time against a wrong final value.
- Accuracy is bounded by the simulator's time step. Crossings are interpolated linearly, so a step that is
  small next to the settling time is needed (the test deck uses 1% of tau).
- The supply threshold (0.5%) is fixed. A supply with ripple larger than 0.5% of its mean never settles by this
  definition and fails.
- One run per file: a deck that runs both ramps writes two files, and the script is run once on each.
- Only `tran` output is read. AC and DC sweeps and files without wr_singlescale or wr_vecnames are refused.

**Tests.** `make test-unit` (`python3 -m pytest -v tests`, one line a case) runs `tests/test_settle.py`:
- signals of known answer: an exponential with a known tau, a step at a known time, and plateaus that give
  different answers at 1%, 2% and 4%;
- an undershoot, an overshoot and a negative signal;
- a signal that leaves the band again after entering it;
- supply ramps of 10 us and 1 ms (t_sup at 99.5%), and a supply that overshoots;
- ready rising before and after settling, before the supply is final, and with a glitch;
- with `--origin`: a return of known time after a power-down, two rises of en (the later one counts, in
  both orders of size), ready from the first start ignored, ready held high (early), and an origin that
  never rises, that rises inside the final window or whose column is missing, which must fail;
- with `--tau`: a slow decay that fails, a fast tail of 100 us whose time constant is measured (from above
  and from below) and passes at 0.18% left and fails at 0.3%, the cap on the measured time constant, and
  a record shorter than two windows;
- with `--final-from`: a filtered signal 1.2% off and decaying with 1 ms whose settling time and final
  value come from the other vector (from above and from below), a ready that is early only against the
  true final value, and an unsettled vector, a signal outside its band at the end and a missing column,
  which must fail;
- inputs that must fail: a signal still moving, and the missing or garbled inputs listed above, each with
  exactly one error line, the last on stderr;
- one run of ngspice on `tests/cases/rc_settle.sp`, a 10 us supply ramp and an RC with tau = 10 us. Its known
  settling times are 46.10 us at 1% and 39.17 us at 2%, and it must match them within 0.5%. Without ngspice
  this test fails.

The tests were run with ngspice-45 and pytest 9.2.0 on Python 3.11.7, where all of them passed. pytest was installed
with pip; CI must install it too.

## noise_share.py

`scripts/noise_share.py` splits VREF's integrated output noise by the kind of kit cell that makes it, so
that you can see that the poly resistors make noise (the row noise_res) and which devices dominate.

    python3 scripts/noise_share.py noise_items.txt --netlist run.sp

It reads ngspice's `print all` of the integrated noise plot (noise2): `onoise_total` and one
`onoise_total_DEVICE` line per device, followed by one `onoise_total_DEVICE_LABEL` line per noise source
of that device (for an rppd unit: body thermal, body 1/f, the two ends' thermal and shot noise). ngspice
prints a device's own line as the plain sum of its sources' rms values, which is not its share; the
sources are uncorrelated, so the script adds their squares. A device with no sources of its own (a plain
resistor element) gives its own line. It then walks each device's instance path (`n.xf.xo.xc.xmr.xrf_64.nr1`)
through the subcircuits of the deck as run, with its `.include`s, to the kit cell that holds it: rppd,
rhigh, sg13_lv_nmos (nmos), sg13_lv_pmos (pmos), npn13G2 (npn), anything else (other).

It exits 1 with one `noise_share.py: error:` line, and prints no figure, when the file is missing or has
a line that is not `name = number` or holds a negative or non-finite value, when there is no total or no
itemised line, when an instance on a device's path is not in the netlist, and when the shares' root sum
of squares differs from the total by more than 0.1%. `tests/test_noise_share.py` runs it on a made-up
case (tests/cases/noise_share/) whose shares are 3, 2, 4, 5 and 3 plus 1 uV (total 8 uV), with the two
resistor cells swapped, with a wrong device line (which must change nothing), and on each failing input.

At tt with the extracted core (signoff sim signoff/fouref.toml noise --corner tt) the total of 50.00 uV
splits into 45.8 uV from the PMOS (the op-amp's input pair and the mirror), 8.4 uV from the NMOS,
13.1 uV from the rppd and 12.6 uV from the rhigh units (18.1 uV together) and 1.9 uV from the npn
units. The schematic gives the same to 0.1 uV (50.08 uV in all).

## Tests of the bench measurement lines (tc, psrr, stab, op, droop, coldstart)

`tests/test_bench_measures.py` runs `benches/tc.sp`, `psrr.sp`, `stab.sp`, `op.sp` and `droop.sp` unchanged
except for their include of the circuit. That include is swapped for a fake in `tests/cases/` whose answer is
known, and the figures are compared with that answer. A header goes in front of the deck with a title line,
the kit's typical-corner model lines as signoff writes them, the options of signoff/fouref.toml, `.temp 27`,
`.param vdd=1.2` and the fake's parameters. ngspice runs in batch mode in pytest's temporary folder, with a
.spiceinit of the kit's OSDI models, so the tests need ngspice and the kit under `$PDK_ROOT`. `fixture.inc` and `loads.inc` are used as they are. For `op.sp` and `droop.sp`, the copy of
`startup.inc` takes the fake (`fake_op.spice`, `fake_droop.spice`) in place of both the circuit and the
sequencer, so no cosimulation library is needed.
- coldstart (`fake_coldstart.spice`, vraw a PWL that dips 0, 1 or 2 times below 450 mV after its rise): dips
  counts the falls, not the rises (which would be one more), and alive is 1.
- tc (`fake_tc.spice`, VREF a line or a parabola in temperature): tc_ppm within 1e-4 of the box TC computed from
  the same 22 points (25 C counted twice). The cases cover the max and the min each in the hot sweep and in the
  cold sweep, at a sweep's end and inside it. The supply current's least value is checked in both sweeps.
- psrr (`fake_psrr.spice`, VREF = 0.5 V + H(s)(vdd - 1.2 V) from RC and RLC networks): psrr_db within 0.1 dB,
  with the worst at 10 Hz, at 10 MHz, at a band-pass peak, and at a peak above a flat floor. The figures at
  1 kHz, 100 kHz and 5 MHz are checked too.
- stab (`fake_stab.spice`, T = A0 / ((1 + s/p1)(1 + s/p2)(1 + s/p3)) from gate to oa): pm_deg within 1 deg,
  fu_khz within 2 %, gm_db within 0.2 dB and the loop gain at 10 Hz within 0.1 dB. The expected T is
  (y12 + y21) / (y11 + y22) of the fake's two-port at the break. The cases are two poles (no gain-margin
  figure), three poles, and a bilateral case with 50 kohm across the break and 500 pF on gate, which moves
  the DC loop gain from 60 to 46 dB and pm from 51.9 to 57.6 deg.
- op (`fake_op.spice`, ramps that are linear over 180..200 us and double within 0.5 us after it): the mean
  VREF, supply current and ibias within 0.01 mV, 0.2% and 0.01%, so a window that runs past 200 us
  fails, and ready_ok = 0 when ready rises only at 200 us.
- droop (`fake_droop.spice`, VREF = 0.5 V + g1 (vdd - 1.2 V) + g2 (vdd - 1.2 V) delayed by 50 us):
  droop_mv, droop_up_mv and droop_down_mv within 0.01 mV. The four cases put the worst side up and down, and
  first and second in time (3 mV against 2 mV). A 20 mV bump before the droop must not count. ready rising
  after the droop's start, vraw at 10 mV or a supply current of 1 uA at the end must print no figure.
- The guard: VREF at 0.3 V or a supply current of 1.2 uA must print no figure and must print the bench's
  "not alive" line. For tc the guard is also tested with VREF or the current out of bounds only at 0 C or
  only at 100 C.

These tests were run with ngspice-45 and pytest 9.2.0, and all of them passed. The whole file runs in about 5 s.
