# Fouref datasheet

Fouref is a 500 mV current-mode bandgap reference with a 200 nA PTAT bias output for the always-on domain
of a processor on IHP SG13G2. It uses sg13_lv devices only and runs from the 1.2 V core rail (1.08 to
1.32 V, 0 to 100 C). You enable it with en, and a start-up sequencer clocked at about 1 MHz brings it up
and raises ready. Every figure here names its run. The core is drawn (doc/layout.md); a figure from a
whole-circuit run of CI (commit 6be10e3) comes from the extracted core with the undrawn blocks as
schematics, and a figure marked "schematic" comes from the schematics alone. The README
holds the table of every row, and nothing here is measured silicon.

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
| fast | in | 1 = pre-charge vref through two copies of the output device |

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
| DIS_CYC, BIAS_CYC, POR_CYC, FAST_CYC | 4, 16, 8, 48 | length of each phase in clock periods (at least 1) |

## Start-up

When en rises, the sequencer steps through the phases below. Its state register is the output vector
{pd, dis, por, fast, ready}, so every output comes straight from a flop and cannot glitch. The 26 unused
codes return to RESET on the next clock edge.

| phase | code | length | what happens |
|---|---|---|---|
| RESET | 10000 | while en is low, then SYNC edges | the block is powered down |
| DIS | 11000 | DIS_CYC | dis discharges CS while pd is still 1 |
| BIAS | 00000 | BIAS_CYC | pd is released, and CS kicks the PTAT generator into conduction |
| POR | 00100 | POR_CYC | por pulls the mirror gate low through about 99 kohm, so the core turns fully on |
| FAST | 00010 | FAST_CYC | two copies of the output device pre-charge vref into R3/2 |
| READY | 00001 | until en falls | ready is high, and the loop holds vref |

The table below gives the edges with the default parameters, counted from en rising just after a clock
edge. If en rises just before an edge, each time is up to one period shorter, so en to ready takes 78 to
79 periods. The times are worked out from the parameters. The bench seq_cosim measures the 1.0 MHz row
at every corner (doc/seq_cosim.md).

| clock | period | dis rises | pd falls | por rises | fast rises | ready rises |
|---|---|---|---|---|---|---|
| 0.8 MHz | 1.25 us | 3.75 us | 8.75 us | 28.75 us | 38.75 us | 98.75 us |
| 1.0 MHz | 1.00 us | 3.00 us | 7.00 us | 23.00 us | 31.00 us | 79.00 us |
| 1.2 MHz | 0.833 us | 2.50 us | 5.83 us | 19.17 us | 25.83 us | 65.83 us |

At tt with a 10 us rail ramp, VREF is within 1% of its final value 61.3 us after the rail is final, and
ready rises at 76.6 us (startup at tt in the CI run, extracted core). The README gives the row at every corner and both ramps.

The core also starts by itself. A sensor on the core's node b pulls the mirror on whenever the core
carries no current, even with por held at 0 (rows start_nopor, start_nopor_corners and
start_nopor_ends), so a core that collapses after POR restarts. Without POR the core overshoots and
collapses 1 to 3 times before it locks, within 25 us (signoff/pending: start_nopor_relaxation).

A stopped clock holds the phase it stopped in:

| phase | with the clock stopped |
|---|---|
| RESET, DIS | the block stays off, and ready never comes |
| BIAS | the reference runs but is neither reset nor pre-charged, and ready never comes |
| POR | the mirror gate stays pulled low, so VREF is far off, and ready never comes |
| FAST | the pre-charge stays on and holds VREF within about 1% at tt, with the wrong noise and rejection, and ready never comes |
| READY | nothing changes |

## Loading vref

vref is the top plate of the filter capacitor Cf (about 25 pF) behind Rf, which is 64 rhigh units of
about 0.68 Mohm (scripts/gen_core.py). Any DC current that vref delivers drops across Rf, about 1 mV for
each 23 pA.

- The DC load must be at most 25 pA over 0 to 100 C. A thin-oxide lv gate at 0.5 V leaks about 5 pA/um²
  in the kit's card, and a 20 um² NMOS gate moved vref by 2.3 mV at tt with the earlier 20 Mohm Rf (tc,
  schematic). Drive thick-oxide (hv) gates, as the benches do (an LDO input pair's sg13_hv_pmos gate,
  benches/loads.inc), or buffer vref.
- Any capacitive load is allowed. It adds to Cf and slows the start-up only where the pre-charge does
  not act.
- Switched or sampling loads, such as a comparator or ADC sampling vref or a multiplexer, need a buffer.
  50 fF charged from 0 V at 1 MHz draws 25 nA, far more than Rf can deliver.

## Benches

Every bench but sigma_parts is a plain ngspice deck in benches/, run by signoff at the configuration's
corners. To run one at one corner, use `signoff sim signoff/fouref.toml BENCH --corner tt --samples 0`.
doc/measurements.md defines each figure.

| bench | what it runs | figures |
|---|---|---|
| op | whole circuit with the sequencer, 10 us ramp, 30 mV 1 MHz square ripple from 120 us, averages over 180 to 240 us (VREF's DC value at vraw, the filter's input) | vref_mv, vref_pin_mv, ibias_na, idd_ua, ready_ok |
| startup | start from 0 V with a ramp of tramp (10 us and 1 ms), 300 us past the final rail; the final value from vraw | settle_us, ready_us, ready_early, vref_final_mv, vref_release_mv, t_release_us |
| droop | a 100 mV, 20 us rail droop with 1 us edges at 95 us, after ready, and 300 us after it | droop_mv, droop_up_mv, droop_down_mv, vref_pre_mv, vraw_end_mv |
| reenable | en low from 100 us to 200 us after the first start, and 250 us after it rises again | settle_us, ready_us, ready_early, vref_final_mv |
| coldstart | whole analog circuit without the sequencer, por and fast held at 0, values at 150 us | alive, vraw_mv, vref_mv, idd_ua |
| bias_start | fouref_bias alone, 10 us ramp, dis falls at 13 us and pd at 15 us through kit inverter pairs | settle_us, ibias_na, idd_ua, iown_na |
| tc | .dc from the corner's temperature (on the 5 C grid) up to 100 C and down to 0 C in 5 C steps | tc_ppm, vref_min_mv, vref_max_mv, idd_min_ua |
| psrr | .ac of 1 V on the rail's source, 10 Hz to 10 MHz | psrr_db, psrr_1k_db, psrr_100k_db, psrr_5meg_db |
| noise | .noise of vref, 1 Hz to 100 kHz, split by kit cell (scripts/noise_share.py) | vn_uv, vn_res_uv, vn_rppd_uv, vn_rhigh_uv, vn_nmos_uv, vn_pmos_uv, vn_npn_uv, vn_other_uv |
| stab | loop gain at `gate` by a voltage and a current injection, 10 Hz to 100 MHz | pm_deg, fu_khz, gm_db, dc_loop_gain_db |
| seq_cosim | the sequencer with its output buffers alone, 10 us ramp, 1 MHz clock | t_dis_us, t_pd_fall_us, t_por_us, t_fast_us, t_ready_us, order_ok |
| core_op | .op of fouref with the configuration's fouref_core (extracted in signoff/fouref_core.toml) and the other blocks' schematics, on the linear benches' fixture | vref_mv, core_idd_ua |
| sigma_parts | .op with the mismatch of one group of devices at a time (scripts/sigma_parts.py) | vref_GROUP_mv |

The transient benches (op, startup, droop, reenable) include benches/startup.inc, and it and coldstart
include benches/transient.inc, their shared solver settings. It ramps the rail from
0 V at 1 us over tramp through 10 ohm and adds the ripple and the droop that the bench asks for. en (the
chip's power-good) rises with a 20 ns edge through 1 kohm when the rail passes 1.0 V. clk runs at fclk
(1 MHz unless a recorded run takes 0.8 or 1.2 MHz) with 5 ns edges through 1 kohm. Each output carries its
next stage, and ready carries 20 fF. CS starts charged to the final rail, as after a short supply dip, so
the sequence must discharge it for its kick to act. A bench sets tramp, ripple, trip, droop, tdroop,
enoff, enon and fclk before it includes the file.

The linear benches (tc, psrr, noise, stab) include benches/fixture.inc. It feeds the rail through 10 ohm,
holds pd, dis, por and fast at 0 through 1 kohm, and loads each output with its next stage. Each of these
benches prints its figure only when VREF is within 450 to 550 mV and the supply current is at least 3 uA.
Otherwise it prints a line "BENCH: not alive ... no figure", and the row fails.

benches/loads.inc holds the next stages. ibias flows into an LDO's NMOS input diode (sg13_lv_nmos W=2u
L=2u), and vref drives an LDO error amplifier's thick-oxide PMOS input gate (sg13_hv_pmos W=10u L=1u)
with 20 fF of wire.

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

The sigma row itself is judged on the op bench, a start-up transient whose vraw is averaged from 180 to 240 us, with the
extracted core: 2.64 mV over the same 30 seeds in the CI run (commit 6be10e3). That figure and the .op
breakdown above are different benches and netlists; they are not meant to agree to the digit.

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
- An rhigh and cap_cmim output filter gives the supply rejection up to 10 MHz. A pre-charge path (two
  copies of the output device into R3/2, switched at their sources) keeps the filter from setting the
  start-up time.
- A PTAT bias generator has its own start-up and a 10 nA bleed into node a; power-down and POR switches,
  and a start-up sensor on node b lifts the core out of its zero-current state (doc/failures.md).
- A twin of the Miller capacitor (Cd) runs from vdd into the op-amp's load diode. The second stage's
  PMOS load hangs from vdd, so `gate` must follow the rail, and Cc's current would otherwise need an
  input error. Cd puts the same current into the load's diode, which the load mirror takes out of the
  Miller node. VREF at the pre-charge's release on a 1 ms ramp moved from 5.1 mV above its final value to
  0.55 mV (startup --at tramp=1m at tt, schematic, two runs without the bleed). The least supply rejection
  at tt is 49.1 dB with Cd (psrr at tt, schematic), where the first cut's review measured 37.9 dB.
- A digital sequencer, run by the always-on domain's clock, drives the start-up.

## Sizes and budgets (schematic)

The whole circuit with its sequencer's buffers and loads draws 6.28 uA at tt, 1.2 V, 27 C (op at tt in
the CI run, extracted core), 5.35 uA at ss, 1.08 V, 0 C and 8.02 uA at ff, 1.32 V, 100 C (op at ss and ff in the same
run; the specification's limit of 8 uA holds at tt only).
That is three branches of about 1.1 uA, the op-amp's 0.5 + 2 uA, and the bias generator's 0.43 uA with
ibias and the 10 nA bleed into node a. The noise from 1 Hz to 100 kHz is 50 uV rms
at tt (noise at tt in the CI run, extracted core). The README gives every row.

## Not yet done

signoff/pending lists each of these items:
- the start without POR, which relaxes through 1 to 3 collapses before it locks (start_nopor_relaxation)
- the real-number model and its agreement row
- the sequencer's self-checking bench and reset test
- the trim of R3, which is later work
