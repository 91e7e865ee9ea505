# Fouref datasheet

Fouref is a 500 mV current-mode bandgap reference with a 200 nA PTAT bias output for the always-on domain
of a processor on IHP SG13G2. It uses sg13_lv devices only and runs from the noisy 1.2 V core rail (1.08
to 1.32 V, 0 to 100 C). You enable it with en from the chip's power-good, and a start-up sequencer
clocked at about 1 MHz brings it up and raises ready. You drop in the drawn top cell fouref
(build/gds/fouref.gds and its abstract build/lef/fouref.lef from `make layout`, netlist spice/fouref.spice)
and the sequencer rtl/fouref_seq.sv, and you simulate the whole with the real-number model rtl/fouref_model.sv
(doc/model.md).

Every figure here names its run. The performance table comes from the CI run of commit 226623e
(`bash .ci/run` on a clean clone, 8 cores). Other "extracted" figures come from the CI run of commit
c7f0c12 where no other run is named, which gave the same figures but for the op bench's rows, 0.05 mV
higher (doc/records/ci_time.md). Both simulate the three drawn blocks,
fouref_core, fouref_bias and fouref_switches, each extracted alone (wiring capacitance, no wire
resistance) and joined as spice/fouref.spice joins them. The top cell's own wiring between the blocks
is in two rows only, vref_top and startup_top, which extract the whole top cell (signoff/fouref_top.toml,
"extracted top"). "Schematic" figures come from the schematics alone, and "model" figures from
rtl/fouref_model.sv. Nothing here is measured silicon.

```
 vdd ─┬──────────────────┬──────────────────────────────────────────────────┐
      │ fouref_bias      │ fouref_core (drawn)                              │
      │ PTAT loop, CS    │  M8      M9       M10     4 copies of M10 (fast)  │
      │ kick, bleed      │  │a       │b        │vraw    │                     │
      │ into node a      │ Q1x32   R0-Q2x256  R3       R3/4 -> T-switch     │
 pd  ─┤ pd switches      │ R11/R12  R21/R22   ├──Rf (rhigh)──┬─ vref        │
 dis ─┤ pbias ───────────┼─► op-amp ◄─ taps   │              Cf (cmim)      │
      │ ibias (200 nA) ──┼─► out (oa = gate)  │              │              │
      └──────────────────┴────────────────────┴──────────────┴──────────────┘
 fouref_switches: pd (gate -> vdd, x1 -> vss), por (gate pulled down through 99 kohm, x1 joined to d1),
                  start-up sensor on node b (gate pulled down while the core carries no current)
 fouref_seq (SystemVerilog): clk, en -> pd, dis, por, fast, ready
```

## Pins

The analog top is the subcircuit fouref in spice/fouref.spice.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V core rail and ground |
| vref | out | 500 mV reference behind the output filter, a high-impedance source (read "Loading vref") |
| ibias | out | 200 nA PTAT current at 27 C, PMOS-sourced, compliance 0 to vdd - 0.35 V |
| pd | in | 1 = power-down |
| dis | in | 1 = discharge the bias generator's start-up capacitor CS |
| por | in | 1 = pull the core's mirror gate low |
| fast | in | 1 = pre-charge vref through four copies of the output device |
| trim0, trim1, trim2 | in | the trim code, static from the chip's fuses; 000 is the untrimmed R3 (read "Trim") |

The four controls come from the sequencer rtl/fouref_seq.sv through the kit's sg13g2_buf_1, so their edges
are rail to rail.

| sequencer pin | direction | function |
|---|---|---|
| clk | in | 1 MHz +-20% from the always-on domain's clock |
| en | in | 1 = run, from the chip's power-good. A low en resets the sequencer at once, with or without a clock. |
| pd, dis, por, fast | out | the controls above |
| ready | out | 1 = the whole start-up sequence has run. It stays high while en stays high. |

| parameter | default | meaning |
|---|---|---|
| SYNC | 2 | clock edges from en rising to the release of reset (at least 2) |
| DIS_CYC, BIAS_CYC, POR_CYC, FAST_CYC | 4, 32, 8, 96 | length of each phase in clock periods (at least 1) |

## Layout

The top cell fouref measures 657.6 x 400.1 um (0.2631 mm2). It holds the core, the bias generator and
the switches, each drawn from the kit's PCells, with a bus between them and two TopMetal2 supply straps
(doc/layout.md). Its abstract, build/lef/fouref.lef, is a LEF macro of CLASS BLOCK with the pins below
and obstructions on Metal1 to TopMetal2 over the rest of each layer's extent.

| pin | edge | layer | shape |
|---|---|---|---|
| vdd | left | TopMetal2 | a strap 2 um wide over the left 60% of the cell |
| vss | left and right | TopMetal2 | a strap 2 um wide across the cell |
| fast, trim0, trim1, trim2 | left | Metal4 | 0.4 x 0.36 um at the edge |
| pd, dis, por, ibias | top | Metal5 | 0.3 x 0.6 um at the edge |
| vref | right | Metal4 | 0.4 x 0.36 um at the edge, on the side away from vdd's strap |

Connect the supplies on TopMetal2 down onto the straps, and reach the other pins at the edge on their
own metal. vref is a high-impedance node (read "Loading vref"), so route it away from vdd and from the
clocked lines.

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.08 to 1.32 V, with ripple (the benches add a 30 mV, 1 MHz square wave and a 100 mV, 20 us droop) |
| temperature | 0 to 100 C |
| clock clk | 0.8 to 1.2 MHz |
| en | from the chip's power-good, high only once vdd is within its range |
| load on vref | at most 25 pA DC over temperature, 0 to 50 pF, no switched load (read "Loading vref") |
| load on ibias | a sink such as an LDO's NMOS input diode, from 0 V to vdd - 0.35 V |
| trim0 .. trim2 | at vss or vdd, held while en is high |

## Performance

Corners: tt (1.2 V, 27 C), ss (1.08 V, 0 C, res, cap and hbt wcs) and ff (1.32 V, 100 C, bcs). Every row
below is met in that CI run unless the last column says otherwise; the README gives each row's limit
text as signoff prints it.

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| vref_typ, vref: VREF (mV) | 495 to 505 at tt, 485 to 515 | 500.58 | 501.74 | 501.72 | op, extracted |
| ibias (nA) | 140 to 320 | 203.1 | 159.2 | 284.9 | op, extracted |
| idd: supply current (uA) | at most 8, tt only | 6.27 | 5.35 | 7.91 | op, extracted |
| idd_pd: supply current in power-down (nA) | at most 250 | 9.5 | 23.7 | 203.3 | idd, extracted |
| sigma: untrimmed VREF sigma, 30 samples (mV) | at most 6 | 3.40 | | | op, extracted |
| startup: VREF within 1% after the rail is final, 10 us / 1 ms ramp, 1 MHz, no load (us) | at most 200 | 61.5 / 0 | 64.6 / 16.6 | 59.9 / 0 | startup, extracted |
| startup_ends: the same at 0.8 MHz, 10 us / 1 ms ramp, 50 pF (us) | at most 200 | 97.9 / 0 | 107.9 / 42.0 | 90.6 / 0 | startup, extracted |
| startup_ends: the same at 1.2 MHz, 10 us / 1 ms ramp, 50 pF (us) | at most 200 | 78.5 / 0 | 87.2 / 25.5 | 70.8 / 0 | startup, extracted |
| ready_early, ready_early_ends: ready before VREF is within 1%, every run above | 0 | 0 | 0 | 0 | startup, extracted |
| ready_early_mismatch: 8 samples, 1.2 MHz, 1 ms ramp, no load | 0 | | | 0 in every sample | startup, extracted |
| bias_startup: PTAT generator within 5% (us) | at most 50 | 5.32 | 16.27 | 7.43 | bias_start, extracted fouref_bias |
| tc: box TC over 0 to 100 C (ppm/C) | at most 60, stretch 35 | 9.54 | 4.24 | 14.79 | tc, extracted |
| psrr: least rejection, 10 Hz to 10 MHz (dB) | at least 30, stretch 40 | 41.95 | 44.40 | 39.08 (stretch missed) | psrr, extracted |
| psrr_ends: psrr at 0 and 100 C, 1.08 and 1.32 V (dB) | at least 36 | 41.43 | 42.54 | 38.83 | psrr, extracted |
| noise: 1 Hz to 100 kHz rms (uV) | at most 400, tt only | 50.4 | | | noise, extracted |
| noise_res: the poly resistors' share (uV) | at least 1 | 18.1 | | | noise, extracted |
| pm: phase margin at `gate` (deg) | at least 45 | 59.2 | 61.9 | 56.7 | stab, extracted |
| pm_ends: pm at 0 and 100 C (deg) | at least 50 | 59.2 | 61.5 | 56.2 | stab, extracted |
| pm_fast: pm at 0 and 100 C with fast held high (deg) | at least 50 | 57.9 | 60.4 | 54.7 | stab, extracted |
| droop: VREF after a 100 mV, 20 us droop (mV) | at most 5 | 0.48 | 0.40 | 3.48 | droop, extracted |
| reenable: VREF within 1% after en low for 100 us (us) | at most 200 | 63.2 | 64.2 | 61.9 | reenable, extracted |
| reenable_ready_early | 0 | 0 | 0 | 0 | reenable, extracted |
| start_nopor, start_nopor_ends: the core starts with por at 0 | 1 | 1 (30 samples) | 1 (10 samples) | 1 (10 samples) | coldstart, extracted |
| start_nopor_corners | 1 | 1 | 1 | 1 | coldstart, extracted |
| start_nopor_clean: dips of vraw below 450 mV without POR | 0 | 0 | 0 | 0 | coldstart, extracted |
| start_ff_low: VREF at ff, 1.08 V, 100 C (mV) | 485 to 515 | | | 500.68 | op, extracted |
| model: model's VREF against the extracted circuit, 0 to 100 C (mV) | at most 1 | 0.120 | 0.086 | 0.433 | model, model against extracted |
| model_trim: the same at trim codes -4 and +3, 0 to 100 C in 25 C steps (mV) | at most 1 | 0.33 | 0.29 | 0.64 | model, model against extracted |
| seq_bench: failed checks of the sequencer's bench | 0 | 0 | | | seq, logic with the model |
| seq_reset: outputs unknown after reset | 0 | 0 | | | seq, logic |
| flow_drc, flow_setup, flow_hold: violations, slack (ns) | 0, at least 0, at least 0 | 0, 78.84, 0.139 | | | flow, OpenROAD |
| trim_err, trim_err_ends: abs(VREF - 500.35 mV) after the trim at 27 C, 1.2 V (mV) | at most 2 | 1.64 (30 samples) | 1.60 (10 samples) | 1.58 (10 samples) | trim, extracted |
| trim_range, trim_range_ends: mean +- 3 sigma of the needed code (steps) | -4.5 to +3.5 | -3.48 to +2.47 | -4.31 to +2.33 | -3.99 to +2.54 | trim, extracted |
| trim_linear: a code's distance from the straight line (steps) | at most 0.25 | 0.014 | 0.014 | 0.015 | trim, extracted |
| trim_span: abs(VREF - 500 mV) over 0 to 100 C, 1.08 to 1.32 V after the trim (mV) | at most 2.5 | 2.25 (10 samples) | | | trim_span, extracted |
| startup_trim, ready_early_trim: startup at codes +3 / -4, 10 us ramp, 1 MHz (us) | at most 200, 0 | 61.7 / 61.4, 0 | 64.9 / 64.2, 0 | 60.0 / 63.7, 0 | startup, extracted |
| vref_top: VREF of the whole drawn top cell at the operating point (mV) | 485 to 515 | 501.11 | 502.47 | 501.85 | top_op, extracted top (signoff/fouref_top.toml) |
| startup_top: VREF within 1% after the rail is final, whole drawn top, 10 us ramp, 1 MHz (us) | at most 200 | 61.5 | 64.2 | 60.0 | startup, extracted top (signoff/fouref_top.toml) |
| vref_core: VREF of the core alone (mV) | 485 to 515 | 501.11 | 502.47 | 501.85 | core_op, extracted core with schematic bias and switches (signoff/fouref_core.toml) |
| ibias_block: ibias of the bias generator alone into an NMOS diode (nA) | 140 to 320 | 202.5 | 158.5 | 285.0 | bias_op, extracted fouref_bias (signoff/fouref_bias.toml) |
| por_pull: current out of gate at 0.45 V with por high (uA) | at least 3.9 | 4.52 | 4.13 | 4.95 | switches_op, extracted fouref_switches (signoff/fouref_switches.toml) |
| startup_cross, ready_early_cross: ss MOS with bcs passives at 1.08 V, 0 C, and ff MOS with wcs passives at 1.32 V, 100 C, both clocks and ramps, 50 pF (us) | at most 200, 0 | | 90.5 / 24.5 at 0.8 MHz, 64.9 / 0 at 1.2 MHz; ready_early 0 | 107.6 / 0 at 0.8 MHz, 87.7 / 0 at 1.2 MHz; ready_early 0 | startup, extracted blocks (signoff/fouref_cross.toml) |
| pm_cross: the same two corners, fast low and high (deg) | at least 50 | | 57.3 / 55.9 | 61.2 / 60.0 | stab, extracted blocks (signoff/fouref_cross.toml) |

The start_nopor rows ran 30 mismatch samples at tt and 10 at each of ss and ff. In the rows
startup_cross and pm_cross the ss column holds ss_bcs and the ff column ff_wcs. trim_range_ends at ss,
-4.31 steps from 10 samples, lies 0.19 step inside the limit; a sigma from 10 samples carries about
25% of its own uncertainty (read "Accuracy after the trim"). The psrr_ends,
pm_ends and pm_fast figures at each corner are the least of their runs. Each startup cell gives the
10 us ramp's figure, then the 1 ms ramp's. A figure of 0 means that VREF was within 1% already when
the rail became final.

## Supply current

The whole circuit with its sequencer's buffers and loads draws the currents below over 0 to 100 C, from
the tc bench's sweep. The rows at the corners' own supplies come from the CI run of commit c7f0c12
(extracted blocks); the rows at the other end of the supply range come from `signoff sim
signoff/fouref.toml tc --corner C --at vdd=V` on commit fd0ed1a, before the trim network, and were not
rerun; ff at 1.08 V comes from `make crossings` on commit 7b66318 (doc/crossings.md).

| corner | supply | supply current over 0 to 100 C |
|---|---|---|
| tt | 1.08 V | 5.94 to 6.80 uA |
| tt | 1.2 V | 6.04 to 6.92 uA |
| tt | 1.32 V | 6.15 to 7.02 uA |
| ss | 1.08 V | 5.34 to 6.13 uA |
| ss | 1.32 V | 5.55 to 6.33 uA |
| ff | 1.08 V | 6.67 to 7.62 uA |
| ff | 1.32 V | 6.89 to 7.86 uA |

At the corners' own temperatures the op bench gives 6.28, 5.35 and 7.93 uA (the specification's limit of 8 uA holds
at tt). In power-down (en low) fouref alone draws 9.5, 23.7 and 203.3 nA at tt, ss and ff (row idd_pd, at most
250 nA, CI run of commit c7f0c12, extracted blocks). The trim network raised the figure at ff from 180.0 nA (CI run of commit
fd0ed1a): the trim bits' two inverters draw 12.1 nA each at ff, 100 C with their inputs low (idd bench at
ff, schematic, commit 6743f44, scripts/idd_split.py), through their minimum-length NMOS. The re-enable bench, which adds the sequencer's four output buffers and the next stages' loads, reads
30.5 / 20.6 / 259.6 nA in power-down (reenable, CI run of commit c7f0c12, extracted blocks); no row
judges that figure, and at ff it lies above the 250 nA that idd_pd holds for fouref alone. At ff, 100 C the
power-down current went mostly to the T-switch's follower (47 nA), S1 with the op-amp's M6 behind it
(62 nA) and S5 with the PTAT loop's MB2 units (33 nA), and in operation to the op-amp's second stage
(2.83 uA), the three core branches (1.20 uA each) and the op-amp's tail (0.71 uA). doc/records/idd.md
gives the whole split (idd bench, schematic).

## Start-up

When en rises, the sequencer steps through the phases below. Its state register is the output vector
{pd, dis, por, fast, ready}, so every output comes straight from a flop and cannot glitch. The 26 unused
codes return to RESET on the next clock edge.

| phase | code | length | what happens |
|---|---|---|---|
| RESET | 10000 | while en is low, then SYNC edges | the block is powered down |
| DIS | 11000 | DIS_CYC | dis discharges CS while pd is still 1 |
| BIAS | 00000 | BIAS_CYC | pd is released, and CS kicks the PTAT generator into conduction |
| POR | 00100 | POR_CYC | por pulls the mirror gate low through about 99 kohm, so the core turns fully on, and joins x1 to d1 |
| FAST | 00010 | FAST_CYC | four copies of the output device pre-charge vref into R3/4 |
| READY | 00001 | until en falls | ready is high, and the loop holds vref |

The table below gives the edges with the default parameters, counted from en rising just after a clock
edge. If en rises just before an edge, each time is up to one period shorter, so en to ready takes 142 to
143 periods. The times are worked out from the parameters. The bench seq_cosim measures the 1.0 MHz row
at every corner (doc/seq_cosim.md).

| clock | period | dis rises | pd falls | por rises | fast rises | ready rises |
|---|---|---|---|---|---|---|
| 0.8 MHz | 1.25 us | 3.75 us | 8.75 us | 48.75 us | 58.75 us | 178.75 us |
| 1.0 MHz | 1.00 us | 3.00 us | 7.00 us | 39.00 us | 47.00 us | 143.00 us |
| 1.2 MHz | 0.833 us | 2.50 us | 5.83 us | 32.50 us | 39.17 us | 119.17 us |

At tt with a 10 us rail ramp, VREF is within 1% of its final value 61.5 us after the rail is final, and
ready rises at 140.6 us (startup at tt in the CI run of commit c7f0c12, extracted blocks). The README gives the row at every corner and both ramps.

The core also starts by itself. A sensor on the core's node b pulls the mirror on whenever the core
carries no current, even with por held at 0 (rows start_nopor, start_nopor_corners and
start_nopor_ends), so a core that collapses after POR restarts. About 2.4 pF on the sensor's node
lets it go only once the core holds, so without POR vraw rises once and locks (row
start_nopor_clean). While por is high, x1 is joined to the op-amp's load diode d1, so the op-amp takes
over from balance when POR lets go and the core does not collapse.

A stopped clock holds the phase it stopped in:

| phase | with the clock stopped |
|---|---|
| RESET, DIS | the block stays off, and ready never comes |
| BIAS | the reference runs but is neither reset nor pre-charged, and ready never comes |
| POR | the mirror gate stays pulled low, so VREF is far off, and ready never comes |
| FAST | the pre-charge stays on and holds VREF within about 1% at tt, with the wrong noise and rejection, and ready never comes |
| READY | nothing changes |

## Integration

- Take en from the chip's power-good, so that en rises only once vdd is in range. A low en powers the
  block down at once, with or without a clock. ready stays low until the whole sequence has run.
- Run clk at 0.8 to 1.2 MHz. A clock that stops holds the phase it stopped in ("Start-up").
- vref sits behind the output filter Rf·Cf, whose corner is 121 Hz at tt, 82 Hz at ss and 378 Hz at
  ff (model bench, F_FILTER, from the transfer of vraw to vref, CI run of commit c7f0c12, extracted
  blocks). Ripple above that
  is filtered, and a load step settles with the filter's time constant, about 1.3 ms at tt.
- Keep vref's DC load within 25 pA and buffer any switched load ("Loading vref").
- Route vref away from vdd. Its pin is on the right edge, vdd's strap on the left. The drawn core puts
  Cf's bottom plate on vss.
- For the chip's simulations, use the model (doc/model.md). Its DC VREF agrees with the extracted
  circuit within 0.44 mV over 0 to 100 C at every corner, and its least supply rejection is 0.7 to
  4.5 dB better than the circuit's (model bench, CI run of commit c7f0c12).

## Loading vref

vref is the top plate of the filter capacitor Cf (about 25 pF) behind Rf, which is 64 rhigh units of
0.5 by 250 um (scripts/gen_core.py). The kit's rhigh card narrows each unit to 0.42 um, so a unit is
about 595 squares. With the card's sheet resistance and temperature coefficient (-2300 ppm/K), Rf is:

| Rf (Mohm) | 0 C | 27 C | 100 C |
|---|---|---|---|
| bcs, 1020 ohm/sq (ff) | 41.4 | 38.9 | 32.8 |
| typical, 1360 ohm/sq (tt) | 55.1 | 51.8 | 43.7 |
| wcs, 1700 ohm/sq (ss) | 68.9 | 64.8 | 54.6 |

Any DC current that vref delivers drops across Rf, and across R3 (about 0.46 Mohm, 1% more). The
allowed 25 pA drops about 1.3 mV at tt and 27 C, and up to 1.7 mV at wcs and 0 C. These figures are
worked out from the card, not simulated: no bench draws DC current from vref.

- The DC load must be at most 25 pA over 0 to 100 C. A thin-oxide lv gate at 0.5 V leaks about 5 pA/um²
  in the kit's card, and a 20 um² NMOS gate moved vref by 2.3 mV at tt with the earlier 20 Mohm Rf (tc,
  schematic). Drive thick-oxide (hv) gates, as the benches do (an LDO input pair's sg13_hv_pmos gate,
  benches/loads.inc), or buffer vref.
- The capacitance on vref may be 0 to 50 pF, for example an LDO's decoupled reference input. It adds to
  Cf, so the pre-charge takes longer (about 9 us of time constant at tt with 50 pF) and the copies'
  release step shrinks (rows startup_ends and ready_early_ends hold 50 pF at both clock ends, and the
  locked startup and ready_early rows hold no load). A larger capacitance is not covered.
- Switched or sampling loads, such as a comparator or ADC sampling vref or a multiplexer, need a buffer.
  50 fF charged from 0 V at 1 MHz draws 25 nA, far more than Rf can deliver.

## Model

rtl/fouref_model.sv gives VREF against temperature and supply, the ripple that reaches vref, and the
start-up phases, with the same ports as the analog top's controls plus temp_c and vdd. doc/model.md
gives its equations, its parameters and how the model bench fits them at each corner.

## Mismatch

The table splits VREF's untrimmed sigma at tt by source. Each of 30 fixed-seed samples was simulated
once with the mismatch of every device and once for each group alone, with the kit's mismatch switched
off (mm_ok = 0) everywhere else. The run is `make sigma-parts`, an .op at tt on the schematic, and
scripts/sigma_table.py typed out the table from it.

| source | sigma (mV) | share of the variance |
|---|---|---|
| npn areas (Q1, 32 units, and Q2, 256 units) | 2.26 | 48% |
| the divider resistors R11, R12, R21, R22 | 1.29 | 16% |
| the op-amp's input pair | 1.28 | 15% |
| the output mirror M8, M9, M10 | 1.18 | 13% |
| the op-amp's load mirror | 0.75 | 5% |
| the mirror's degeneration resistors | 0.44 | 2% |
| R0 | 0.23 | 1% |
| R3 | 0.19 | 0% |
| the rest (bias generator, switches, op-amp's tail and second stage, filter) | 0.08 | 0% |
| root sum of squares | 3.26 | |
| all sources together | 3.73 | |

The root sum of squares and the figure with all sources together are two estimates from the same 30
samples. Each sigma from 30 samples carries about 13% of its own uncertainty, so the two agree. The npn
areas give half of the variance, because the kit's card gives every npn13G2 instance a 10% area sigma
whatever its size, and only the number of units averages it.

The sigma row itself is judged on the op bench, a start-up transient whose vraw is averaged from 180
to 200 us (180 to 240 us in the earlier runs below). It gives the figures below at tt.

| run | samples | sigma (mV) | source |
|---|---|---|---|
| the row, CI run of commit 226623e | 30 (seeds 1 to 30) | 3.40 | extracted blocks |
| the row, CI run of commit c7f0c12 | 30 (seeds 1 to 30) | 3.40 | extracted blocks |
| the same seeds in the trim bench (.dc at 27 C, 1.2 V), CI run of commit c7f0c12 | 30 (seeds 1 to 30) | 3.22 | extracted blocks |
| the row, CI run of commit 6743f44 | 30 (seeds 1 to 30) | 3.82 | extracted core, schematic bias and switches |
| the same seeds in the trim bench, CI run of commit 6743f44 | 30 (seeds 1 to 30) | 2.99 | extracted core, schematic bias and switches |
| `signoff sim ... op --schematic --samples 30`, commit 9921d2a | 30 (seeds 1 to 30) | 2.58 | schematic |
| the same with `--seed 2` | 30 (seeds 20001 to 20030) | 2.78 | schematic |
| both sets | 60 | 2.66 | schematic |

A third set of 30 was started and stopped before it finished, so the datasheet's figure rests on 60
samples, not the 90 that were planned (doc/records/sigma.md). The table of sources above was made with
`make sigma-parts` before this release's changes to the mirror and was not rerun in full. A rerun on
commit 9921d2a finished 21 samples and gave a root sum of squares of 3.07 mV with the same order of
sources. Its .op bench draws other device values than the op bench for the same seed, because ngspice
draws in the order of each netlist's instances, so the split is a separate estimate of the spread and
not a split of the op bench's own samples. With all sources it reads 3.7 to 4.0 mV, above the op
bench's 2.66 mV, and the cause of that gap is not found. The extracted bias generator and switches
list their devices in another order than the schematics, so the same seeds drew other values in the
CI runs of 6743f44 and c7f0c12; the row's 3.82 and 3.40 mV are two draws of the same spread, not an
improvement.

## Trim

R3 carries a 3-bit trim, which you set once at test from the chip's fuses. Three segments of 1, 2 and 4
trim units (0.3 rppd units each, 11.4 um) sit at R3's foot, each across an NMOS switch on vss's side. The
code on the pins is two's complement, and 000, the fuses' unblown state, is the untrimmed R3 that every
other figure in this datasheet is measured at. Each step moves VREF by 0.645% of R3 by design (TRIM_STEP
in scripts/gen_core.py).

| trim2 trim1 trim0 | 100 | 101 | 110 | 111 | 000 | 001 | 010 | 011 |
|---|---|---|---|---|---|---|---|---|
| code | -4 | -3 | -2 | -1 | 0 | +1 | +2 | +3 |
| VREF at tt (mV) | 488.08 | 491.30 | 494.57 | 497.78 | 501.10 | 504.32 | 507.58 | 510.79 |
| VREF at ss (mV) | 489.53 | 492.75 | 496.03 | 499.25 | 502.58 | 505.80 | 509.07 | 512.29 |
| VREF at ff (mV) | 488.68 | 491.90 | 495.18 | 498.40 | 501.73 | 504.94 | 508.22 | 511.43 |

The table gives VREF at 27 C and 1.2 V for the nominal circuit at each process corner (bench trim, CI run
of commit c7f0c12, extracted blocks). The mean step is 3.244, 3.251 and 3.249 mV at tt, ss and ff (0.647%
of VREF), and no code lies more than 0.015 step from the straight line through codes -4 and +3 (row
trim_linear). The switches sit where the node is within 25 mV of vss, so they
carry the whole rail as gate drive and their junctions have nothing to leak with. Whether they are on
or off moves VREF's box over 0 to 100 C by at most 0.05 mV at tt and ff (doc/records/trim.md). R3/N, into
which the pre-charge copies drive vref, carries its own segments on the same pins, so the pre-charge lands
within 0.35% below the final value at every code (rows startup_trim and ready_early_trim, codes +3 and -4
at every corner).

Hold the pins while en is high. A code change while the reference runs is not covered: no bench or row
changes the pins during a run, and every run holds them from the start.

### Production procedure

1. Hold the die at 27 C and vdd at 1.2 V, with the fuses unblown (code 000). Near 27 C, VREF moved by at
   most 0.09 mV over 9 C at 1.2 V in the trim_span sweeps of the 10 samples (doc/records/trim.md).
2. Raise en with the clock running and wait 10 ms after ready. At ready vref is within 0.35% of its final
   value (doc/records/trim.md), and 10 ms is five time constants of the output filter at ss (82 Hz, model
   bench), so it is then well within 0.01%. This is worked out, not simulated to 10 ms.
3. Measure VREF at the vref pin with an input resistance of at least 100 Gohm. The pin's DC source
   resistance at 27 C is Rf and R3 in series, 52 Mohm at tt and 39 to 65 Mohm from bcs to wcs ("Loading
   vref"). A 10 Gohm meter would read 0.52% low at tt (0.39 to 0.65%), and a 100 Gohm meter 0.05% low
   (0.04 to 0.07%, up to 0.33 mV). These are worked out from the kit's card; no bench models the meter.
4. Compute the code: v = round((500.35 mV / VREF - 1) / 0.00645), rounding halves up and limiting v to
   -4 .. +3. Blow the fuses with v in two's complement (trim0 is its least significant bit).
5. Optionally measure again: VREF should then lie within about 2 mV of 500.35 mV.

The aim of 500.35 mV, not 500 mV, centres the band that a part covers over temperature and supply. The
nominal circuit runs 0.89 mV below its 27 C, 1.2 V value at 100 C and 1.08 V, and 0.16 mV above it at
45 C and 1.32 V (doc/records/trim.md). The bench trim does exactly these steps on each mismatch sample
(scripts/trim_bench.py), except that it measures the pin in an ideal .dc analysis.

### Accuracy after the trim

These figures are with no DC load on vref: the bench loads it with a thick-oxide gate, which draws no
DC current in the kit's card, and reads the pin in an ideal .dc analysis. Neither a DC load ("Loading
vref") nor the meter of step 3 is in them.

| row | what | limit | figure | samples, corner |
|---|---|---|---|---|
| trim_err | abs(VREF - 500.35 mV) at 27 C and 1.2 V after the trim | at most 2 mV | 1.64 mV | 30 samples, tt |
| trim_err_ends | the same on the slow and fast process | at most 2 mV | 1.60 mV (ss), 1.58 mV (ff) | 10 samples each |
| trim_span | abs(VREF - 500 mV) over 0 to 100 C and 1.08 to 1.32 V after the trim | at most 2.5 mV (0.5%) | 2.25 mV (VREF 497.75 to 502.19 mV) | 10 samples, tt |
| trim_range | mean +- 3 sigma of the code each sample needs | -4.5 to +3.5 steps | -3.48 to +2.47 steps | 30 samples, tt |
| trim_range_ends | the same on the slow and fast process | -4.5 to +3.5 steps | -4.31 to +2.33 (ss), -3.99 to +2.54 (ff) | 10 samples each |

Every figure comes from the CI run of commit c7f0c12 (benches trim and trim_span, extracted blocks). At 27 C
and 1.2 V the 30 samples at tt lie at 498.71 to 501.96 mV after the trim, against 496.79 to 507.23 mV
before it (untrimmed sigma 3.22 mV in this bench's draws), so the largest distance from 500 mV is 1.96 mV
(0.39%). The needed codes' means lie below zero (-0.50 steps at tt, -0.99 at ss, -0.72 at ff), because
the samples' untrimmed VREF averages 1.7 to 3.2 mV above the aim of 500.35 mV (502.00, 503.59 and
502.72 mV at tt, ss and ff). At ss the
-3 sigma end, -4.31 steps, stands 0.19 step inside the range from 10 samples; the CI run of 6743f44
read -2.78 steps there from other draws of the same seeds.

The untrimmed spread that the range must cover is the row trim_range: the mean +- 3 sigma of the code that
each sample needs lies within -4.5 to +3.5 steps, which codes -4 to +3 reach. The model's trim input follows
the circuit within 0.33, 0.29 and 0.64 mV at tt, ss and ff at codes -4 and +3 (row model_trim, doc/model.md).

## Benches

Every bench but sigma_parts, model, seq and flow is a plain ngspice deck in benches/, run by signoff at
the configuration's corners. To run one at one corner, use `signoff sim signoff/fouref.toml BENCH --corner tt --samples 0`.
doc/measurements.md defines each figure.

| bench | what it runs | figures |
|---|---|---|
| op | whole circuit with the sequencer, 10 us ramp, 30 mV 1 MHz square ripple from 120 us, averages over 180 to 200 us (VREF's DC value at vraw, the filter's input) | vref_mv, vref_pin_mv, ibias_na, idd_ua, ready_ok |
| startup | start from 0 V with a ramp of tramp (10 us and 1 ms), 300 us past the final rail, the clock at fclk and cload on vref; the final value from vraw | settle_us, ready_us, ready_early, vref_final_mv, vref_release_mv, t_release_us |
| droop | a 100 mV, 20 us rail droop with 1 us edges at 175 us, after ready, and 300 us after it | droop_mv, droop_up_mv, droop_down_mv, vref_pre_mv, vraw_end_mv |
| reenable | en low from 175 us to 275 us after the first start, and 250 us after it rises again | settle_us, ready_us, ready_early, vref_final_mv |
| coldstart | whole analog circuit without the sequencer, por and fast held at 0, values at 150 us, and vraw's dips below 450 mV once it has reached it | alive, vraw_mv, vref_mv, idd_ua, dips |
| bias_start | fouref_bias alone, 10 us ramp, dis falls at 13 us and pd at 15 us through kit inverter pairs | settle_us, ibias_na, idd_ua, iown_na |
| tc | .dc from the corner's temperature (on the 5 C grid) up to 100 C and down to 0 C in 5 C steps | tc_ppm, vref_min_mv, vref_max_mv, idd_min_ua |
| psrr | .ac of 1 V on the rail's source, 10 Hz to 10 MHz | psrr_db, psrr_1k_db, psrr_100k_db, psrr_5meg_db |
| noise | .noise of vref, 1 Hz to 100 kHz, split by kit cell (scripts/noise_share.py) | vn_uv, vn_res_uv, vn_rppd_uv, vn_rhigh_uv, vn_nmos_uv, vn_pmos_uv, vn_npn_uv, vn_other_uv |
| stab | loop gain at `gate` by a voltage and a current injection, 10 Hz to 100 MHz, fast low or held high (fast_high) | pm_deg, fu_khz, gm_db, dc_loop_gain_db, op_fast_mv |
| idd | two operating points of fouref without its sequencer, in operation and in power-down, with each MOS device's channel current (scripts/idd_split.py, doc/records/idd.md) | idd_run_ua, idd_pd_na |
| seq_cosim | the sequencer with its output buffers alone, 10 us ramp, 1 MHz clock | t_dis_us, t_pd_fall_us, t_por_us, t_fast_us, t_ready_us, order_ok |
| core_op | .op of fouref with the configuration's fouref_core (extracted in signoff/fouref_core.toml) and the other blocks' schematics, on the linear benches' fixture | vref_mv, core_idd_ua |
| sigma_parts | .op with the mismatch of one group of devices at a time (scripts/sigma_parts.py) | vref_GROUP_mv |
| model | command (scripts/model_bench.py): the npn arrays, the resistor units, the op-amp with the mirror, bias and switches, then the whole circuit over 0 to 100 C (and at trim codes -4 and +3 at 0, 25, 50, 75 and 100 C), .ac of the rail and a start-up from a 10 us ramp; the model's fit and run (doc/model.md) | err_mv, trim_err_mv, vbe_fit_uv, vos_uv, mirror_out, bleed_na, filter_hz, psrr_fit_db, psrr_model_db, psrr_core_db, tau_por_us, por_level, tau_core_us, tau_fast_us, pre_err_pct, release_mv |
| seq | command (scripts/seq_bench.py): the sequencer's self-checking bench around the model and its reset test, in Icarus | failures, unknown_outputs |
| flow | command (scripts/flow.sh): the sequencer through the kit's stock OpenROAD flow (doc/flow.md) | violations, setup_slack_ns, hold_slack_ns |

The transient benches (op, startup, droop, reenable) include benches/startup.inc, and it and coldstart
include benches/transient.inc, their shared solver settings. It ramps the rail from
0 V at 1 us over tramp through 10 ohm and adds the ripple and the droop that the bench asks for. en (the
chip's power-good) rises with a 20 ns edge through 1 kohm when the rail passes 1.0 V. clk runs at fclk
(1 MHz, or 0.8 and 1.2 MHz in the rows at the clock's ends) with 5 ns edges through 1 kohm, and stops 8
periods after ready rises for the last time, because nothing that it drives changes after that
(doc/measurements.md, "The clock and the solver in the whole-circuit benches"). Each output
carries its next stage, ready carries 20 fF, and vref carries cload (0, or 50 pF in the rows at the
clock's ends). CS starts charged to the final rail, as after a short supply dip, so
the sequence must discharge it for its kick to act. A bench sets tramp, ripple, trip, droop, tdroop,
enoff, enon, fclk and cload before it includes the file.

The linear benches (tc, psrr, noise, stab) include benches/fixture.inc. It feeds the rail through 10 ohm,
holds pd, dis, por and fast at 0 through 1 kohm, and loads each output with its next stage. Each of these
benches prints its figure only when VREF is within 450 to 550 mV and the supply current is at least 3 uA.
Otherwise it prints a line "BENCH: not alive ... no figure", and the row fails.

benches/loads.inc holds the next stages. ibias flows into an LDO's NMOS input diode (sg13_lv_nmos W=2u
L=2u), and vref drives an LDO error amplifier's thick-oxide PMOS input gate (sg13_hv_pmos W=10u L=1u)
with 20 fF of wire.

## Changes from the published circuit

The technique is the current-mode bandgap with resistive dividers across the base-emitter voltages of
"A micropower LDO with on-chip references for a capacitive sensor interface" (0.25 um BiCMOS), Section
II.B, which ran from 1.2 to 2.75 V with a 0.3 V output. These changes were made, for the reasons given:
- The output is 500 mV instead of 0.3 V, because the chip's LDOs and monitors ask for it. R3 is set
  against R1 and R0 in units of one rppd resistor (scripts/gen_core.py).
- The supply is 1.08 to 1.32 V with sg13_lv devices only, the always-on domain's rail. Hence the PMOS
  input pair at low common mode and a divider ratio k = R12/R1 of about 0.5, which puts the op-amp's inputs
  at 0.21 to 0.31 V.
- The divider ratio keeps the pair and its tail in saturation at ss, 1.08 V, 0 C.
- Tap capacitors across R11 and R21, and a capacitor on node a, give the loop its phase margin.
- The output mirror is degenerated (I·Rs of about 0.15 V). This lets less supply ripple into vraw above
  the loop's unity gain, and the resistors carry the matching.
- An rhigh and cap_cmim output filter gives the supply rejection up to 10 MHz. A pre-charge path (four
  copies of the output device into R3/4, switched at their sources) keeps the filter from setting the
  start-up time, also with 50 pF on vref.
- A PTAT bias generator has its own start-up and a 10 nA bleed into node a; power-down and POR switches,
  and a start-up sensor on node b lifts the core out of its zero-current state (doc/failures.md).
- A twin of the Miller capacitor (Cd) runs from vdd into the op-amp's load diode. The second stage's
  PMOS load hangs from vdd, so `gate` must follow the rail, and Cc's current would otherwise need an
  input error. Cd puts the same current into the load's diode, which the load mirror takes out of the
  Miller node. VREF at the pre-charge's release on a 1 ms ramp moved from 5.1 mV above its final value to
  0.55 mV (startup --at tramp=1m at tt, schematic, two runs without the bleed). The least supply rejection
  at tt is 49.1 dB with Cd (psrr at tt, schematic), where the first cut's review measured 37.9 dB.
- A digital sequencer, run by the always-on domain's clock, drives the start-up.

## Curves

The plots are drawn by `python3 scripts/plots.py "CI of c7f0c12"` from the CI run of commit c7f0c12,
whose whole-circuit benches simulate the three extracted blocks.

- doc/tc.png: VREF against temperature at tt, ss and ff, from the extracted blocks (tc) and from the
  model with each corner's own fit (model).
- doc/psrr.png: supply rejection against frequency at tt, ss and ff (psrr, extracted blocks).
- doc/startup_tt.png: the start-up at tt with the 10 us ramp (startup, extracted blocks).
- doc/noise_tt.png: VREF's noise density at tt (noise, extracted blocks).
- doc/loop_tt.png: loop gain at `gate` at tt (stab, extracted blocks).
- doc/layout.png: the drawn top cell fouref, 657.6 x 400.1 um (`make layout` and scripts/layout_png.py on
  commit c7f0c12).

![VREF against temperature](tc.png)
![Supply rejection](psrr.png)
![Start-up](startup_tt.png)
![Noise density](noise_tt.png)
![Loop gain](loop_tt.png)
![Layout](layout.png)

## Not yet done

signoff/pending is empty: every row of the specification and every part that it names is built and
judged in CI. The stretch row psrr_stretch (40 dB) is missed at ff, and the sigma from 90 samples
(doc/records/sigma.md) was not finished. These design review findings stay open
(doc/design_review.rst): the trim bits' inverters leak 12.1 nA each at ff in power-down (33), the
bias generator's MB3 and MB4 are single units one row apart and its NMOS grid has no end dummies (36),
and the bias generator starts in 16.3 us at ss (22.9 us at ss_bcs, doc/crossings.md) on the
extracted block against 2.4 us on the schematic (37). The loop's phase margin is simulated on the extracted blocks but not on the whole top cell, whose
wiring joins the loop that the stab bench opens (34). At the crossings only bias_start, coldstart and
the start-up were run again with the bias generator and switches extracted (doc/crossings.md). CI took
38.5 minutes on 8 cores in the run of commit 226623e, against the 30 minutes that the specification
aims at (doc/records/ci_time.md).
