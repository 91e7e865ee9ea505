# Fouref

Fouref is a 500 mV current-mode bandgap reference with a 200 nA PTAT bias current, for the always-on
domain of a processor on IHP SG13G2. It runs from the noisy 1.2 V core rail (1.08 to 1.32 V, 0 to 100 C)
with sg13_lv devices only, and feeds the chip's LDOs and monitors. It is hand-written SPICE in five blocks
on the kit's devices (npn13G2, rppd, rhigh, cap_cmim), a synthesisable SystemVerilog start-up sequencer,
and plain ngspice benches. The whole reference is drawn in KLayout (doc/layout.md), and every figure
below comes from the extracted blocks.

```
 vdd ─┬──────────────────┬──────────────────────────────────────────────────┐
      │ fouref_bias      │ fouref_core (drawn)                              │
      │ PTAT loop, CS    │  M8      M9       M10     4 copies of M10 (fast)  │
      │ kick, standing   │  │a       │b        │vraw    │ (source to vdd / vraw)
      │ start-up        │ Q1x32   R0-Q2x256  R3       R3/4 -> T-switch     │
 pd  ─┤ pd switches      │ R11/R12  R21/R22   ├──Rf (rhigh)──┬─ vref        │
 dis ─┤ pbias ───────────┼─► op-amp ◄─ taps   │              Cf (cmim)      │
      │ ibias (200 nA) ──┼─► out (oa = gate)  │              │              │
      └──────────────────┴────────────────────┴──────────────┴──────────────┘
 fouref_switches: pd (gate -> vdd, x1 -> vss), por (gate pulled down through 99 kohm),
                  start-up sensor on node b (gate pulled down while the core carries no current)
 fouref_seq (SystemVerilog): clk, en -> pd, dis, por, fast, ready (d_cosim + Verilator in the benches)
```

| file | block |
|---|---|
| spice/fouref_opamp.spice | two-stage Miller op-amp, PMOS input pair (hand-written) |
| spice/fouref_bgcore.spice | npn arrays (32 + 256), dividers R11/R12, R21/R22, R0, tap capacitors (typed out by scripts/gen_core.py) |
| spice/fouref_mirror.spice | M8-M10 with degeneration, R3 with its 3-bit trim, Rf/Cf filter, pre-charge copies and T-switch (typed out by scripts/gen_core.py) |
| spice/fouref_core.spice | the drawn core: op-amp + bgcore + mirror (hand-written) |
| spice/fouref_bias.spice | PTAT bias generator with start-up, bleed and power-down (hand-written) |
| spice/fouref_switches.spice | power-down, POR and start-up sensor (hand-written) |
| spice/fouref.spice | the analog top (fouref) and fouref_open for the loop probe (hand-written) |
| rtl/fouref_seq.sv, rtl/fouref_seq_cosim.sv | start-up sequencer and its d_cosim wrapper |
| spice/fouref_seq_cosim.spice | the sequencer in ngspice: bridges, d_cosim, the kit's sg13g2_buf_1 on its outputs |
| rtl/fouref_model.sv | real-number model of VREF against temperature and supply, with its rejection filter and start-up phases (doc/model.md) |
| scripts/model_bench.py, scripts/model_fit.py | the model bench: block simulations, the fit, and the model against the extracted core (bench model, tests in tests/test_model_fit.py and tests/test_model_trim.py) |
| scripts/model_records.py, benches/model_records.sv | the model's testbench: its operating points for the model bench, and its long records of VREF at 1 C steps, VREF per trim code at 27 C, PSRR per decade and start-up at the clock's ends (`make model-records`) |
| benches/seq_bench.sv, benches/seq_reset.sv, scripts/seq_bench.py | the sequencer's testbench around the model and its reset test, in Icarus (`make seq`, tests in tests/test_seq_bench.py) |
| benches/*.sp, benches/*.inc | plain ngspice decks (op, startup, droop, reenable, coldstart, bias_start, tc, psrr, noise, stab, seq_cosim, core_op, bias_op, switches_op, top_op) and their shared parts, listed in the datasheet |
| scripts/trim_bench.py, benches/trim.inc | the trim bench: the production trim of R3 at 27 C and 1.2 V per mismatch sample, the code table and the trimmed VREF over temperature and supply (benches trim and trim_span, tests in tests/test_trim_bench.py); the trim pins' sources of every bench |
| scripts/spice_run.py | the ngspice runs that the model and trim benches share |
| scripts/settle.py | the start-up settling measurement (tests in tests/test_settle.py) |
| scripts/noise_share.py | the noise bench's split of VREF's noise by kit cell (tests in tests/test_noise_share.py) |
| scripts/sigma_parts.py, scripts/sigma_table.py | VREF's sigma by source (`make sigma-parts`, benches/sigma_parts.toml) and its table (tests in tests/test_sigma_table.py) |
| flow/ | the sequencer's settings for the kit's stock OpenROAD flow: config.mk, constraint.sdc and the Tcl hooks |
| scripts/flow.sh, scripts/flow_figures.py | the flow run (`make flow`, bench flow) and its figures from the flow's reports (tests in tests/test_flow_figures.py) |
| scripts/plots.py | the datasheet's plots, from the signoff run |
| scripts/layout_core.py, scripts/layout_bias.py, scripts/layout_switches.py, scripts/layout_top.py | the layouts of the core, the bias generator, the switches and the top cell fouref (`make layout`, KLayout with the kit's PCells) |
| scripts/write_lef.py | the top cell's abstract, build/lef/fouref.lef, from its layout (`make layout`, tests in tests/test_write_lef.py) |
| scripts/layout_png.py | the layout picture doc/layout.png |
| scripts/check_rules.py | LU.b and the wide-metal spacing measured on every drawn block and the top (`make rules`, tests in tests/test_check_rules.py) |
| signoff/fouref_core.toml, signoff/fouref_bias.toml, signoff/fouref_switches.toml, signoff/fouref_top.toml | each drawn block and the top cell alone: DRC, LVS, extraction, the top's abstract, one row each (core_op, bias_op, switches_op, top_op) and the planted layout faults |
| benches/crossings.toml | the crossings of the ranges for `make crossings` (doc/crossings.md) |
| signoff/fouref_cross.toml | the start-up and the loop at the passives crossings (ss MOS with bcs passives, ff MOS with wcs passives), both clock ends, 50 pF on vref |
| doc/records/ | recorded runs outside CI, each with its command and commit |
| doc/design_review.rst | the design review: each failing case with its severity, fix and covering test |
| doc/ | datasheet, the model (doc/model.md), design failures, measurement definitions, bias, flow and cosim notes |

## Results

All figures below come from one CI run on a clean clone (`bash .ci/run`, commit 226623e, 38.5 minutes
on 8 cores, from 22:46 to 23:25, exit 0), which ran `signoff run` on every configuration in signoff/ and
ended each with SIGNOFF PASS, with signoff/pending empty. signoff/fouref.toml ran in front (34.3
minutes of rows, 3.9 minutes of planted faults), and the unit tests, signoff/fouref_cross.toml,
signoff/fouref_top.toml and the three blocks' configurations ran behind it at a lower priority. The
specification aims CI at 30 minutes, which this run does not meet. doc/records/ci_time.md gives where
the time goes, what each change to the benches gained, and every row's figures before and after.

Every whole-circuit bench of signoff/fouref.toml simulates the three drawn blocks, fouref_core,
fouref_bias and fouref_switches, each extracted alone (wiring capacitance, no wire resistance), joined
as spice/fouref.spice joins them, with the sequencer's buffers from the kit's netlist. The top cell's
own wiring between the blocks is extracted only in signoff/fouref_top.toml, whose rows vref_top and
startup_top simulate the whole top cell flat. signoff/fouref_cross.toml simulates the three blocks
extracted as well.
Corners: tt (1.2 V, 27 C), ss (1.08 V, 0 C, res/cap/hbt wcs), ff (1.32 V, 100 C, bcs), and in
signoff/fouref_cross.toml ss_bcs (ss MOS, 1.08 V, 0 C, bcs passives) and ff_wcs (ff MOS, 1.32 V, 100 C,
wcs passives). "Worst" is the corner named. The datasheet (doc/datasheet.md) gives each row at every
corner.

| row | limit | worst | where | range over the corners | state |
|---|---|---|---|---|---|
| vref_typ: VREF, typical (op, DC value read at vraw) | 495..505 mV | 500.58 mV | tt | - | met |
| vref: VREF with rail ripple (op) | 485..515 mV | 501.74 mV | ss | 500.58..501.74 | met |
| ibias into an LDO input diode (op) | 140..320 nA | 159.2 nA | ss | 159.2..284.9 | met |
| idd: supply current (op, tt only) | <= 8 uA | 6.27 uA | tt | - | met |
| sigma: untrimmed VREF sigma (op, 30 fixed-seed samples) | <= 6 mV | 3.40 mV | tt | - | met |
| startup: VREF within 1% after the rail is final (10 us and 1 ms ramps, 1 MHz, no load) | <= 200 us | 64.6 us | ss, 10 us | 0..64.6 | met |
| bias_startup: PTAT generator within 5% (extracted fouref_bias) | <= 50 us | 16.3 us | ss | 5.3..16.3 | met |
| tc: box TC 0..100 C | <= 60 ppm/C | 14.8 ppm/C | ff | 4.2..14.8 | met |
| tc_stretch | <= 35 ppm/C | 14.8 ppm/C | ff | | met (stretch) |
| psrr: least rejection 10 Hz..10 MHz | >= 30 dB | 39.08 dB | ff | 39.08..44.40 | met |
| psrr_stretch | >= 40 dB | 39.08 dB | ff | | missed (stretch, gates nothing) |
| noise: 1 Hz..100 kHz rms (.noise, tt only) | <= 400 uV | 50.4 uV | tt | - | met |
| pm: phase margin at `gate` | >= 45 deg | 56.7 deg | ff | 56.7..61.9 | met |
| model: the model's VREF against the extracted circuit, 0 to 100 C | <= 1 mV | 0.433 mV | ff | 0.086..0.433 | met |
| seq_bench: failed checks of the sequencer's bench around the model | = 0 | 0 | - | - | met |
| seq_reset: outputs unknown after reset (Icarus) | = 0 | 0 | - | - | met |
| flow_drc, flow_setup, flow_hold: the sequencer through the stock flow | 0, >= 0, >= 0 | 0, 78.84 ns, 0.139 ns | slow and fast | - | met |
| startup_ends (project): startup at 0.8 and 1.2 MHz, both ramps, 50 pF on vref | <= 200 us | 107.9 us | ss, 0.8 MHz, 10 us | 0..107.9 | met |
| ready_early, ready_early_ends (project): ready only once VREF is within 1% | = 0 | 0 | all | - | met |
| ready_early_mismatch (project): 8 samples at ff, 1.2 MHz, 1 ms ramp | = 0 | 0 | ff | - | met |
| psrr_ends (project): psrr at 0 and 100 C, 1.08 and 1.32 V | >= 36 dB | 38.83 dB | ff, 100 C, 1.08 V | 38.83..45.19 | met |
| pm_ends (project): pm at 0 and 100 C | >= 50 deg | 56.2 deg | ff, 0 C | 56.2..61.9 | met |
| pm_fast (project): pm at 0 and 100 C with fast held high | >= 50 deg | 54.7 deg | ff, 0 C | 54.7..60.8 | met |
| idd_pd (project): supply current in power-down | <= 250 nA | 203.3 nA | ff | 9.5..203.3 | met |
| droop (project): VREF after a 100 mV, 20 us rail droop | <= 5 mV | 3.48 mV | ff | 0.40..3.48 | met |
| reenable (project): VREF within 1% after en low for 100 us | <= 200 us | 64.2 us | ss | 61.9..64.2 | met |
| reenable_ready_early (project) | = 0 | 0 | all | - | met |
| start_nopor (project): core starts with por held at 0, 30 samples | = 1 | 1 | tt | - | met |
| start_nopor_corners, start_nopor_ends (project) | = 1 | 1 | all | - | met |
| start_nopor_clean (project): dips of vraw below 450 mV without POR | = 0 | 0 | all | - | met |
| noise_res (project): the rppd and rhigh units' share of the noise (tt) | >= 1 uV | 18.1 uV | tt | - | met |
| start_ff_low (project): VREF at ff, 1.08 V, 100 C (op) | 485..515 mV | 500.68 mV | ff, 1.08 V | - | met |
| trim_err, trim_err_ends (project): abs(VREF - 500.35 mV) after the production trim at 27 C, 1.2 V | <= 2 mV | 1.64 mV | tt, 30 samples | 1.60 (ss), 1.58 (ff), 10 samples each | met |
| trim_range, trim_range_ends (project): mean +- 3 sigma of the needed code | -4.5..3.5 steps | -4.31 steps | ss, 10 samples | -3.48..2.47 at tt, 30 samples | met |
| trim_linear (project): a code's distance from the straight line | <= 0.25 steps | 0.015 steps | ff | 0.013..0.015 | met |
| trim_span (project): abs(VREF - 500 mV) over 0..100 C, 1.08..1.32 V after the trim | <= 2.5 mV | 2.25 mV | tt, 10 samples | - | met |
| model_trim (project): the model against the extracted circuit at codes -4 and +3 | <= 1 mV | 0.64 mV | ff | 0.29..0.64 | met |
| startup_trim, ready_early_trim (project): startup at codes +3 and -4 | <= 200 us, = 0 | 64.9 us | ss, code +3 | 60.0..64.9 | met |
| vref_top (signoff/fouref_top.toml): VREF of the whole extracted top cell | 485..515 mV | 502.47 mV | ss | 501.11..502.47 | met |
| startup_top (signoff/fouref_top.toml): startup of the whole extracted top cell, 10 us ramp | <= 200 us | 64.2 us | ss | 60.0..64.2 | met |
| vref_core (signoff/fouref_core.toml): VREF at the operating point, schematic bias and switches | 485..515 mV | 502.47 mV | ss | 501.11..502.47 | met |
| ibias_block (signoff/fouref_bias.toml): ibias of the extracted generator alone | 140..320 nA | 158.5 nA | ss | 158.5..285.0 | met |
| por_pull (signoff/fouref_switches.toml): current out of gate at 0.45 V with por high | >= 3.9 uA | 4.13 uA | ss | 4.13..4.95 | met |
| startup_cross, ready_early_cross (signoff/fouref_cross.toml): both clocks and ramps, 50 pF | <= 200 us, = 0 | 107.6 us | ff_wcs, 0.8 MHz, 10 us | 0..107.6 | met |
| pm_cross (signoff/fouref_cross.toml): fast low and high | >= 50 deg | 55.9 deg | ss_bcs, fast high | 55.9..61.2 | met |

The drawn cells in the same run:

| cell | size (um) | DRC | LVS | wiring capacitance | planted fault |
|---|---|---|---|---|---|
| fouref (top) | 657.6 x 400.1 (0.2631 mm2) | no violation | 923 devices, 11 ports | 9697 fF | - |
| fouref_core | the top's outline | no violation | 829 devices, 15 ports | 8438 fF | npn_dummy_untied, caught by LVS |
| fouref_bias | 117.5 x 140.3 | no violation | 61 devices, 7 ports | 717 fF | bias_via_missing, caught by LVS |
| fouref_switches | 115.7 x 93.5 | no violation | 33 devices, 8 ports | 280 fF | - |

signoff's lef check passed the top's abstract build/lef/fouref.lef (11 pins, 657.59 by 400.06 um, no
metal outside a pin or an obstruction), and `make rules` (LU.b and wide-metal spacing) found no
violation on the three blocks and the top. DRC ran the kit's deck without its density and antenna
rules, as signoff notes.

doc/flow.md gives the flow's figures, and doc/model.md the model's fit and its agreement at each corner.

The crossings of the ranges that the three corners leave out (ss at 1.08 V and 100 C, ff at 1.32 V and
0 C, ff at 1.08 V and 100 C, and the passives crossed with the MOS corner) are recorded in
doc/crossings.md (`make crossings` on commit 7b66318, extracted core with fouref_bias and fouref_switches
as schematics). After the bias generator and the switches were drawn, bias_start, coldstart and the start-up at
1.2 MHz with 50 pF and the 10 us ramp were run again at every crossing with the three blocks extracted
(signoff sim on commit d33bd47, doc/crossings.md, "With the bias generator and switches extracted"); every
row is met, and the bias generator's start-up reads 22.9 us at worst (ss_bcs). The op, tc, psrr, stab,
noise and idd benches were not run again at the crossings. The one at ff, 1.08 V, 100 C is also the row start_ff_low, and the passives
crossings are also signoff/fouref_cross.toml, both in this CI run.

The plots come from an earlier CI run, of commit c7f0c12, with the blocks extracted as here
(`python3 scripts/plots.py "CI of c7f0c12"`). Its rows of the plotted benches read as in the table above,
but for the op bench's -0.05 mV. They are doc/startup_tt.png (start-up at tt, 10 us ramp), doc/tc.png (VREF
against temperature at tt, ss and ff, with the model's), doc/loop_tt.png (loop gain at `gate`, tt),
doc/psrr.png (supply rejection at tt, ss and ff) and doc/noise_tt.png (noise density at tt); doc/layout.png
shows the drawn top cell (scripts/layout_png.py on build/gds/fouref.gds of the same commit). The datasheet is doc/datasheet.md, and the design review with the state of each
finding is doc/design_review.rst. To redraw the plots, run `python3 scripts/plots.py` (it needs
matplotlib) after `signoff run signoff/fouref.toml`.

## Tools and how to run
You need the sign-off command `signoff` (installed on the project's machines, read `signoff help`), ngspice 45
with its vlnggen script, Verilator, Icarus Verilog 13 (iverilog, vvp), make, g++, Python 3 with pytest, numpy and the klayout module, and the IHP
SG13G2 kit under `$PDK_ROOT`. The sequencer's flow needs Yosys, OpenROAD, KLayout and OpenROAD-flow-scripts
under `$FLOW_HOME`. `signoff` is the project's sign-off, and only a last line `SIGNOFF PASS` is
signed off. signoff/pending lists, each with its reason, every row that is not met and every part not
built yet (today it is empty); while a row is on that list the verdict is at best `SIGNOFF OPEN`.

On a fresh machine you can run these targets:
- `make op` runs the main job, the op bench at tt (VREF, ibias and supply current).
- `make layout` draws the three blocks and the top cell into build/gds and writes the top's abstract
  build/lef/fouref.lef; `make rules` measures LU.b and the wide-metal spacing on each of them.
- `make flow` runs the sequencer through the kit's stock OpenROAD flow and prints its three figures.
- `make seq` runs the sequencer's testbench around the model and its reset test in Icarus.
- `make model-records` runs the model bench at tt, ss and ff and then the model's long records (doc/model.md).
- `make crossings` runs each block's shortest bench and the start-up at the crossings of the ranges
  (doc/crossings.md), and `make droop` the droop bench with the op-amp's offset forced to +1 and -1 mV
  (doc/records/droop_offset.md).
- `make test-unit` runs the project's own tests and prints one line a case.
- `make test` is the README's test command, which CI runs. It builds everything from source, then runs
  `signoff run` whole on signoff/fouref.toml, with the project's own tests, the rule script and the
  other configurations one after another behind it at a lower priority, and prints signoff/pending.
  `make signoff` does the same without the tests.

`bash .ci/run` installs what the project uses and then runs `make test`.
