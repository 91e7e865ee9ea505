Design review
=============

Fouref's plan was reviewed twice before the circuits were built, and the first cut was reviewed once
on the schematic. Each fault that a review could show is listed below with its failing case, its
severity, the fix (or the reason for none) and the test or run that covers it. Use the last two
columns to find the row or recorded run that shows a fix holding. An item that is not finished reads
"open", followed by what is pending.

The severity is one of three levels:

high
    A row of the specification, or the function itself, fails.
medium
    A row's margin, or the row at one corner, fails.
low
    The documentation or the tests have a gap.

The plan's failing cases were worked out by hand from "Fouref — architecture and budgets", so their
figures are estimates. The first cut's failing cases come from schematic runs of the project's own
benches, at the locked corners and at crossings inside the specification's ranges ("Design review of
the plan", section "Review of the first cut"). The drawn core's failing cases come from runs of the
extracted core at the locked corners, at the passives crossings and at both ends of the clock's range
("Design review of the plan", section "Review of the drawn core"). In the tables, ``make droop`` and
``make crossings`` are recorded runs outside CI, with their records in doc/. The other names in the
last columns are rows and benches of signoff/fouref.toml or, where marked, signoff/fouref_cross.toml,
which you can run alone with ``signoff sim signoff/fouref.toml BENCH --corner C --samples 0``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - 10 us ramp at tt. The filter bypass leaves the R3·Cf pole in place, so VREF is within 1% only
       about 0.45 ms after the rail is final (0.7 ms at ss), against 0.2 ms.
     - high
     - During ``fast``, copies of M10 drive vref into R3/N (four copies into R3/4 since the drawn
       core's review, finding 22). They are switched at their sources, and an idle copy's gate is tied
       to its own source.
     - startup (both ramps, every corner), which also prints vref_release_mv
     - fixed
   * - 2
     - The filter pole sits above its own target. Rf of 5 Mohm with 30 pF gives 1.06 kHz at tt and
       1.9 kHz at ff, about 25 dB of rejection at a 200 kHz loop crossover.
     - high
     - Rf is 64 rhigh units (about 51.8 Mohm at tt and 27 C) and Cf about 25 pF, a (Rf + R3)·Cf of
       about 1.3 ms at tt. The degenerated mirror lowers the ripple on vraw above the crossover by
       about 8 dB.
     - psrr at every corner, stab prints fu_khz
     - fixed (stretch row in finding 10)
   * - 3
     - The divider taps (260 to 280 kohm, 1.3 to 2.6 pF of pair input) form a pole at 225 to
       450 kHz, which leaves 38 to 56 deg of phase margin.
     - medium
     - Matched cap_cmim of about 0.94 pF across R11 and R21, and about 1.9 pF from node a to vss.
     - pm at every corner (bench stab)
     - fixed
   * - 4
     - A linear bench can solve to the zero-current state (gate at vdd, a = b = 0), where psrr reads
       huge, noise tiny and tc near 0.
     - low
     - Each linear bench prints its figure only when VREF is within 450 to 550 mV and the supply
       current is at least 3 uA. The start-up sensor of finding 5 removes the zero-current solution.
     - tc, psrr, noise, pm, and the guards' tests in tests/test_bench_measures.py
     - fixed
   * - 5
     - Below about 30% of the branch current the taps differ by less than the op-amp's offset. An
       overshoot at POR release, or a 50 to 100 mV rail droop, can leave gate at vdd with ready high.
     - high
     - A sensor on node b pulls ``gate`` down whenever the core carries no current, in every phase
       but power-down. The 10 nA bleed into node a holds the taps' sign above the sensor's threshold.
       Without POR the start relaxes before it locks (finding 18).
     - start_nopor, start_nopor_corners, start_nopor_ends, ``make droop`` (offset forced to ±1 mV,
       doc/records/droop_offset.md)
     - fixed
   * - 6
     - POR fires 0 to 8 us after the kick, while the PTAT generator can take up to 50 us, and a
       kicked second stage defeats POR's pull.
     - high
     - The sequencer holds a BIAS phase between dis and por, 32 cycles since the drawn core's review
       (finding 21). The kick ends 0.3 to 2.1 us after pd falls (doc/bias.md).
     - bias_startup, startup at ss
     - fixed
   * - 7
     - An en released inside the flops' recovery window can skip dis or por while ready still rises.
       A stopped clock holds the forcing.
     - high
     - Two-flop release of reset, unused state codes return to RESET, and dis is asserted only while
       pd = 1. The datasheet states what a stopped clock holds.
     - seq_cosim (order_ok), ready_early, seq_bench (en released at several clock phases, glitches on
       en, a stopped clock in every phase, around the model), seq_reset, flow_drc, flow_setup,
       flow_hold
     - fixed
   * - 8
     - ngspice applies NF·(1 + TNF·ΔT), so ΔVBE is 1.4 to 2.9% above VT·ln 8, which is 3 to 9 mV of
       model error against the 1 mV row.
     - high
     - The model carries NF(T) = NF·(1 + TNF·ΔT) for each array, fitted with IS(T) to the arrays'
       VBE at their own currents from 0 to 100 C at each corner (doc/model.md). The fitted NF is
       1.023 to 1.025 with TNF of 1.7e-4 to 1.9e-4 per C.
     - model (every corner, against the extracted core), tests/test_model_fit.py
     - fixed
   * - 9
     - The op-amp's offset share is understated. With a gain to VREF of 10.4 the RSS is 4.9 to
       5.4 mV, with no margin to 6 mV over 30 samples.
     - medium
     - Input pair W·L of 600 um² each, load W·L of 1215 um² each at VGS - Vt of about 0.15 V. The
       mirror is degenerated, so its resistors carry the matching.
     - sigma (30 fixed-seed samples at tt)
     - fixed (finding 16)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Releasing the pre-charge copies dumps their channel charge into vref, 31 to 62 mV by the
       review's estimate.
     - high
     - The copies are switched at their sources, not at their gates. Switched that way, the release
       put +3 mV (about 75 fC) on Cf (startup at tt, schematic). Gate switches now hold an idle
       copy off. With four copies R3/4 is 0.5% short for their release step (finding 28).
     - startup (vref_release_mv), ready_early
     - fixed (finding 14)
   * - 2
     - VREF has a 20 Mohm output and no load limit. A thin-oxide gate leaks about 5 pA/um², and a
       20 um² NMOS gate moved VREF by 2.3 mV (tc at tt, schematic).
     - medium
     - The datasheet limits the DC load to 25 pA and allows no switched load without a buffer. Every
       VREF bench loads vref with a thick-oxide LDO input gate (benches/loads.inc).
     - vref, tc, psrr with the load in place
     - fixed, with no buffered output
   * - 3
     - The bleed cannot start the core. With both inputs near 0 V the op-amp's pair has no gain, and
       the DC solution sits at VREF = 8 mV.
     - high
     - A start-up sensor on node b, rather than a skewed second stage, which cost the first stage its
       gain (doc/failures.md).
     - start_nopor, start_nopor_corners
     - fixed

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 10
     - PSRR dips at the loop's crossover. At ss with wcs passives, 1.08 V and 100 C it is 27.1 dB at
       35 kHz, and 33.2 dB at ff.
     - medium
     - A lower filter corner (Rf grew from 29 to 64 rhigh units, finding 2) and Cd, a twin of the
       Miller capacitor from vdd into the load's diode, so that ``gate`` follows the rail. The least
       rejection at the ends of the ranges is 40.5 to 44.9 dB at the crossings (doc/crossings.md,
       extracted core) and 41.6 dB at ff, 1.08 V, 100 C on the schematic.
     - psrr, psrr_ends (every corner, both temperature and supply ends), ``make crossings``
     - fixed
   * - 11
     - TC grows with fast MOS. At ff MOS with wcs passives and hbt it is 61.1 ppm/C at 1.32 V, with
       VREF rising almost linearly.
     - medium
     - Three terms were named (doc/failures.md): the PTAT bleed into node a, the mirror's output
       resistance against the swing of node a, and the op-amp's systematic offset drift. Without the
       bleed tc went from 52.2 to 37.8 ppm/C at 1.32 V (signoff sim tc, corner ff_wcs, schematic), but
       the op bench then settled at VREF = 126 mV, so the bleed stays. tc at ff_wcs meets the 60 ppm/C
       row and misses the 35 ppm/C stretch row.
     - tc at every corner, ``make crossings`` (corner ff_wcs: 48.3 ppm/C, extracted core, run on commit 0207701)
     - met; stretch missed at ff_wcs and ss_bcs
   * - 12
     - psrr and noise find no operating point at ff, 1.08 V and 100 C.
     - medium
     - The cause was in the circuit. In power-down the feet of the bias generator's output and bleed
       stacks floated up. S10 and S11 now hold them at vss while pd = 1 (doc/failures.md). psrr,
       tc and noise now find the live state there, but the op bench and the stab bench's operating
       point landed in a false state on the extracted core (VREF 114 mV), where the op-amp's first
       stage has no headroom and the start-up sensor had let go. MSU1 is now six times weaker, so the
       sensor holds there and still lets go live; a sensor on vraw also left the state but was taken
       back, because the extracted core's operating points then converged by chance
       (doc/failures.md). At ff, 1.08 V, 100 C, extracted: op 502.52 mV, pm 48.0 deg.
     - start_ff_low (op at ff, 1.08 V, 100 C), ``make crossings`` (ff at 1.08 V)
     - fixed
   * - 13
     - A 100 mV, 20 us rail droop after ready moves VREF by +8.5 to +13.3 mV at ss, because the idle
       pre-charge copies conduct when ``gate`` falls.
     - medium
     - Gate switches cut an idle copy's gate from ``gate`` and tie it to the copy's source, so the
       copy stays off whatever ``gate`` does.
     - droop (at most 5 mV, every corner), ``make droop``
     - fixed
   * - 14
     - ready rises with VREF outside 1%. At ff with the 1 ms ramp and a 1.2 MHz clock the release step
       is +5.5 mV, and VREF is 510.1 mV at ready.
     - medium
     - Cd cancels most of the error that a moving rail put on vraw. The copies now match M10 exactly
       (each n-well on its own switch node), and R3/4 is 0.5% short for the copies' release step
       (finding 28). The record ends before the output filter has carried the last error away, so
       settle.py takes VREF's final value from vraw, the filter's input, and checks that vraw has
       settled (finding 19).
     - ready_early (both ramps, every corner), ready_early_ends (0.8 and 1.2 MHz, both ramps, 50 pF,
       every corner), ready_early_mismatch, ready_early_cross (signoff/fouref_cross.toml)
     - fixed
   * - 15
     - The re-enable does not simulate at ff. The run stops with "timestep too small" in a Q2 unit as
       pd falls.
     - medium
     - The same floating stack feet as in finding 12, fixed by S10 and S11. On the extracted core the
       run then stopped again as pd fell for the second start, a numerical failure that the bench now
       damps with xmu = 0.3 (doc/failures.md): 63.5 / 55.7 / 61.4 us at tt / ss / ff, extracted (CI run
       of commit 32d030a).
     - reenable, reenable_ready_early
     - fixed
   * - 16
     - sigma sits near 5.3 of 6 mV. Three fixed-seed draws of the op bench gave 5.21, 4.97 and
       5.73 mV.
     - medium
     - The npn arrays grew to 32 + 256 units. ``make sigma-parts`` splits the sigma by source (the
       datasheet's table): 3.73 mV with all sources, 3.26 mV as the root sum of squares of the groups,
       over 30 samples at tt on the schematic. The npn areas give half of the variance.
     - sigma, ``make sigma-parts``
     - fixed
   * - 17
     - The review table was Markdown, in the wrong place.
     - low
     - This file.
     - this file
     - fixed
   * - 18
     - The start without POR relaxes. The sensor's pull on ``gate`` drags x1 below vss through the
       Miller capacitor, the core overshoots, and the op-amp lets it collapse to almost no current
       before the sensor fires again: 2 / 3 / 1 collapses at tt / ss / ff before it locks within 25 us
       (coldstart, schematic). ngspice stopped in about one coldstart run in 50.
     - medium
     - XCSX, about 2.4 pF of cap_cmim on the sensor's node sx, lets the sensor go only once the core
       holds. The same capacitor had once been taken back, because the slowed sensor then missed the
       collapse as POR released (records in doc/records/). That collapse is gone, because XMJ now
       joins x1 to d1 while por is high (finding 21). The coldstart bench gave 0 dips in all 93 runs
       of its rows at tt, ss and ff (extracted core, signoff sim coldstart on commit 1db4f23). Longer RU, a clamp on x1 and
       a follower that lifts x1 were tried before (doc/failures.md).
     - start_nopor (30 samples at tt), start_nopor_ends (10 samples at ss and at ff),
       start_nopor_corners, start_nopor_clean (the dips), ``make crossings``
     - fixed
   * - 19
     - The benches read VREF before the output filter had settled. The op bench's window (180 to
       240 us) and the startup record's last 50 us still held 1 to 2.4 mV of the pre-charge's error,
       which the filter carries away with 0.55 to 1.3 ms, so vref_typ moved by 2.1 mV with a change
       that moved the .op by 0.12 mV.
     - medium
     - VREF's DC value is read at vraw, which equals it at DC but for the leakage into vref times Rf
       (0.22 mV at most, at ff, in an .op). The op bench prints vraw's mean as vref_mv; settle.py takes
       the final value from vraw (--final-from) and checks with --tau that vraw has settled.
     - vref_typ, vref, sigma, startup, ready_early, reenable, the tests of settle.py and of the op bench
     - fixed
   * - 20
     - The noise bench printed the total only, so nothing showed that the poly resistors make noise.
       ngspice's itemised noise seemed not to add up.
     - low
     - ngspice prints each device's own line as the plain sum of its sources' rms values; the
       sources' squares add up to the total. scripts/noise_share.py splits the noise by kit cell from
       them: 18.1 of 50.0 uV from the rppd and rhigh units at tt (noise, extracted core).
     - noise_res, tests/test_noise_share.py
     - fixed

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 21
     - The start-up misses its row at the clock's fast end at the passives crossings. At 1.2 MHz, ff MOS
       with wcs passives, 1.32 V, 100 C and a 10 us ramp, the core collapses to 123 mV of vraw after POR
       and is still settling when FAST ends, so VREF is released 6 mV low. The same corner with the 1 ms
       ramp stops with "timestep too small". At ss MOS with bcs passives, 1.08 V, 0 C, ready rises with
       VREF at +1.0%, and the bias generator takes 19.8 us against a BIAS phase of 13.3 us.
     - high
     - XMJ joins x1 to d1 while por is high, so the op-amp takes over from balance when POR lets go
       (doc/failures.md). BIAS lasts 32 clock periods, 26.7 us at 1.2 MHz against the bias generator's
       19.8 us, and FAST 96. The startup bench sets chgtol = 1e-13 C, with which the runs that stopped
       pass. At the crossings with the fast clock and 50 pF, VREF is within 1% 71 to 91 us after the
       10 us ramp (doc/crossings.md).
     - startup_ends, ready_early_ends (every corner, 0.8 and 1.2 MHz, both ramps, 50 pF), startup_cross,
       ready_early_cross, pm_cross (signoff/fouref_cross.toml: ss_bcs and ff_wcs), ``make crossings``
     - fixed
   * - 22
     - A capacitor on vref breaks the start-up, though the datasheet allowed any. At tt and 1.0 MHz,
       25 or 100 pF leave VREF outside 1% at the end of the record, because the pre-charge drives Cf and
       the load through R3/2.
     - high
     - Four copies into R3/4, about 9 us of time constant with 50 pF at tt, inside FAST's 80 to 120 us.
       The datasheet states 0 to 50 pF. benches/loads.inc takes the load as cload.
     - startup_ends, ready_early_ends and the rows of signoff/fouref_cross.toml, all at 50 pF; startup and
       ready_early at no load
     - fixed
   * - 23
     - The loop has no phase margin left at the fast, cold end: 45.54 deg at ff, 1.32 V, 0 C, and 45.46
       to 45.99 deg over 8 mismatch samples. The stab bench never ran with the pre-charge on.
     - medium
     - The nulling resistor grew from 8 to 40 rppd units (about 395 kohm), which puts the left-half-plane
       zero near 330 kHz, about five times the unity-gain frequency. Cc and the stages' currents are
       unchanged, so the unity gain stays at 53 to 88 kHz. More second-stage current gave only 46.6 deg,
       and a larger Cc cost bandwidth (doc/records/pm.md). The least margin is 55.07 deg, at ff, 0 C
       with fast held high, and 54.85 to 55.25 deg over 8 mismatch samples there (stab, extracted).
     - pm_ends (0 and 100 C), pm_fast (fast held high), pm_cross (signoff/fouref_cross.toml), pm
     - fixed
   * - 24
     - The model's start-up was typed by hand and did not act like the circuit, so the sequencer's bench
       judged ready against a model that could not miss.
     - medium
     - The model bench runs its own start-up transient at each corner and fits POR's level and time
       constant, the core's settling, the pre-charge's time constant and landing, and the release step
       (doc/model.md). dis no longer acts on vref, and por drives vraw as in the circuit. The model's
       defaults are the tt fit, and the sequencer's bench judges ready against them at both clock ends.
       A single time constant does not follow the core's ringing after POR, so the model's VREF enters
       the band earlier than the circuit's.
     - model (its start-up figures), seq_bench, tests/test_model_fit.py, tests/test_seq_bench.py
     - fixed
   * - 25
     - Two recorded runs named as covering had no record: ``make clock-ends`` and ``make droop`` with the
       offset forced to ±1 mV.
     - low
     - The clock's ends are rows in CI now (finding 21), and ``make clock-ends`` is gone. ``make droop``
       runs on the schematic, because the offset is forced on a device by name, which the extracted core
       renumbers. Its record (doc/records/droop_offset.md, commit a11cff4) gives 0.19 to 3.24 mV with
       either offset, against the row's 5 mV.
     - startup_ends, ready_early_ends, doc/records/droop_offset.md
     - fixed
   * - 26
     - The datasheet's sigma was the low end of its draws: 2.64 mV from the row's 30 samples, where
       another fixed seed gave 3.76 mV.
     - low
     - The datasheet gives the op bench's sigma from 60 schematic samples of two seed sets, 2.66 mV (2.58
       and 2.78 mV for each), beside the row's 2.99 mV (extracted, CI of fd0ed1a; 3.82 mV in CI of 6743f44 with the trim network, whose netlist draws other device values for the same seeds; the cause of the rise was not isolated). The third set of 30 was stopped
       before it finished. The split by source cannot use the op bench's own draws, because ngspice draws
       in each netlist's order, and its own estimate reads higher than the op bench's (doc/records/sigma.md).
     - sigma, doc/records/sigma.md
     - open: the third seed set and a split that agrees with the op bench
   * - 27
     - The power-down and hot supply current was not understood: 332 nA with en low at ff, 1.32 V,
       100 C. The T-switch's middle node sat at vdd outside FAST, so MTB held the whole rail.
     - medium
     - The idd bench splits both currents by device (scripts/idd_split.py, doc/records/idd.md). The
       T-switch is now MTA, then a stack of MTB and MTD, with tm held a threshold below vdd by the
       follower MTC, so no device sees the whole rail. Power-down at ff fell from 307 to 180 nA (idd,
       schematic), and the operating current from 7.96 to 7.84 uA. The largest leak left is S1 with
       the op-amp's M6 behind it (62 nA). The four idle copies' supply switches leaked 0.97 mV of VREF
       into vraw at ff, 100 C, and are now 1u x 2u (0.25 mV, schematic .op).
     - idd_pd (at most 250 nA, every corner), doc/records/idd.md
     - fixed
   * - 28
     - With mismatch, ready rises before VREF is within 1%. At ff, 1.32 V, 100 C, 1 ms ramp, 1.2 MHz, one
       of 8 samples has ready_early = 1. VREF at the release spreads by 2.46 mV (sigma) against a margin
       of about 3 mV.
     - medium
     - The copies carried 0.45% more current than M10, because M10's n-well sat on vdd and theirs on
       their switch node. Each of M8, M9 and M10 now has its well on its own switch node. Four copies
       average their own mismatch. R3/4 is 0.5% short, so the landing plus the release step stays
       within -1.8 to +1.2 mV of the final value from 50 pF to no load (startup, schematic).
     - ready_early_mismatch (8 samples at ff, 1.2 MHz, 1 ms ramp, no load)
     - fixed

Review of the trim
------------------

The trim of R3 was reviewed on its first cut, from schematic runs of the startup and trim benches and
extracted runs of the trim bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 29
     - The pre-charge does not follow the code. At ff, 10 us ramp, 1 MHz, the copies land vref 0.21%
       below its final value at code +3 and 0.59% below at code -4 (startup, schematic), so at the range's
       ends the landing and the release step leave less of the 1% band than at code 0.
     - medium
     - R3/N's trim unit is sized by resistance, counting each rppd unit's heads as 0.273 um of body
       (doc/failures.md). The landings are -0.37%, -0.34% and -0.41% at codes 0, +3 and -4.
     - startup_trim, ready_early_trim (codes +3 and -4, every corner)
     - fixed
   * - 30
     - The trim's steps are uneven: 3.09 to 3.45 mV at tt, because each of R3's segment switches adds
       about 160 ohm when on, 5% of a trim unit. A sample whose code falls at the widest step is left
       1.85 mV from 500 mV after the trim, against 1.6 mV for even steps (trim, 30 samples at tt,
       extracted).
     - low
     - The switches are 12 um in 1.2 um fingers (about 55 ohm), and the steps run from 3.21 to 3.33 mV
       at tt (trim, CI run of commit 6743f44, extracted). The largest trimmed error over 30 samples is
       then 1.75 mV from the trim's aim. Off, at ff and 100 C, they move VREF by less than 0.1 mV (tc at codes 0 and
       +3, doc/records/trim.md).
     - trim_err, trim_linear
     - fixed
   * - 31
     - Two trim bits swapped where the analog top instantiates the core move codes 1, 2, -2 and -3 by a
       whole step. The trim search would show it only in samples whose code is one of these.
     - medium
     - The code table of the nominal circuit is judged for its straightness at every corner.
     - trim_linear, the planted fault tests/faults/trim_bits_swapped.patch
     - fixed
   * - 32
     - The production test can read VREF wrong. vref sits behind Rf and R3 (about 52 Mohm at DC, tt and
       27 C; 65 Mohm at wcs), so a meter of 10 Gohm input resistance reads it 0.52% low (0.65% at wcs),
       and the filter's time constant (about 1.3 ms) leaves the pre-charge's last 0.5% for several
       milliseconds after ready.
     - medium
     - The datasheet's procedure asks for an input resistance of at least 100 Gohm (0.05% at tt, 0.07%
       at wcs) and a wait of 10 ms after ready. No bench models the tester.
     - the datasheet's "Trim" section
     - documented
   * - 33
     - The trim bits' inverters leak in power-down. With the pins low (code 000) each inverter's 0.5 um,
       0.13 um long NMOS holds the whole rail, and at ff, 100 C it passes 12.1 nA. The power-down current
       at ff rose from 180.0 to 203.4 nA (row idd_pd, at most 250 nA).
     - low
     - None in this release. Inverters with 0.5 um long devices, as S1 in fouref_switches, would cut the
       leak to the pA range; the netlist and the layout change together, and CI was not rerun for it.
     - idd_pd, idd bench at ff with scripts/idd_split.py
     - open: longer inverter devices


Review of the drawn reference
-----------------------------

The drawn bias generator, switches and top cell were reviewed from their layouts (build/gds from
`make layout`), the top's extraction in signoff/fouref_top.toml, and the blocks' own configurations.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 34
     - The whole-circuit benches of signoff/fouref.toml simulate the three blocks extracted one by one,
       without the top cell's wiring between them: the bus of Metal5 columns that runs about 250 um
       beside Rf, with pd, dis and por switching in it during the start-up, and the column that joins
       oa to gate. A coupling into Rf's units or the loop's node would show in no row.
     - medium
     - signoff/fouref_top.toml extracts the whole top cell flat and holds VREF at the operating point
       and the start-up from a 10 us ramp at every corner. The loop's phase margin is not simulated
       on the top: the stab bench opens the loop between oa and gate, which the top joins.
     - vref_top, startup_top
     - fixed
   * - 35
     - A supply strap over the op-amp's input track. With 4 um straps centred on their tracks, the vss
       strap covered inp (1.2 um from vss's track) but not inm, an unequal load on the two inputs, and
       the vdd strap covered pbias.
     - low
     - The straps are 2 um wide, so they cover their own track alone (the neighbours' edges stand
       1.02 um from its centre).
     - the top's layout (scripts/layout_top.py) and its DRC
     - fixed
   * - 36
     - The bias generator's mirror units MB3 and MB4 are single units one row apart in the PMOS grid,
       and the loop's NMOS grid has no dummies at its row ends, so a gradient across the block tilts
       the loop's mirror ratio. A 1% error in that ratio moves the PTAT current by about 0.5%
       (1%/ln 8).
     - low
     - None in this release. No row holds ibias over mismatch; the ibias row (140 to 320 nA) leaves
       the corners' 158 to 285 nA well inside.
     - ibias, ibias_block
     - open
   * - 37
     - The bias generator's start-up at ss is slower on the extracted block. In the CI run of commit
       c7f0c12 (bias_start, extracted fouref_bias) ibias is within 5% 16.3 us after pd falls at ss,
       against 2.4 us on the schematic (`signoff sim signoff/fouref.toml bias_start --corner ss
       --schematic` on the same commit); tt and ff read 5.3 and 7.4 us. The CI deck at ss, run again
       with ibias, pbias and k written out, shows the cause: the extracted wiring adds about 125 fF to
       pbias, so the charge that CS takes lands pbias at 0.612 V instead of 0.596 V, and ibias starts at
       140 nA, 12% low, against 189 nA on the schematic. From there the loop's slow approach (ibias on
       the schematic still moves from 153 to 158.5 nA between 10 and 85 us after pd) sets the time.
     - low
     - None in this release. The row bias_startup (at most 50 us) is met, and 16.3 us lies within the
       BIAS phase at the fastest clock (32 periods at 1.2 MHz, 26.7 us), so the core's POR starts on a
       settled ibias. A CS sized against the extracted pbias would land the kick lower at ss, but
       moves the landing at tt and ff too, where the extracted block starts faster than the schematic
       with its estimated wire loads did (7.35 and 8.13 us in the CI run of 6743f44); no size was
       tried. At the crossings (bias_start with benches/crossings.toml on commit d33bd47,
       doc/crossings.md) the extracted block reads 13.6 us at ss, 100 C, 7.6 us at ff, 0 C, 12.1 us
       at ff, 1.08 V, 22.9 us at ss_bcs and 14.6 us at ff_wcs: ss_bcs leaves 3.8 us of the BIAS phase
       at 1.2 MHz, though the whole circuit's start-up at ss_bcs and 1.2 MHz is met (startup_cross).
     - bias_startup, and the whole-circuit start-up rows
     - open

Review of CI's cost
-------------------

CI's run time was reviewed from a clean-clone run of commit 422d42a ("Design review of the plan",
section "Review of the whole reference drawn") and from trials on the op and startup decks at tt.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 38
     - CI runs past the time that lets a run land. On a clean clone of commit 422d42a it took 129.5
       minutes on 8 cores, about 755 CPU minutes of simulation. ngspice lowered trtol to 1 for the
       whole circuit in every deck with the sequencer's XSPICE devices, the clock ran to the end of every
       record although nothing changes after ready, the 1 ms ramp and the records' tails took steps of
       0.5 us with nothing moving.
     - high
     - The four benches with the sequencer set xtrtol = 7, the clock stops 8 periods after the last
       ready, the startup, droop and reenable benches take steps of up to 2 us, the op bench runs with
       reltol = 1e-3 and averages over 180 to 200 us from the running integral, the trim bench solves
       27 C directly, and the tests and the other configurations run behind the main one at a lower
       priority (doc/measurements.md, "The clock and the solver in the whole-circuit benches"). CI on
       a clean clone of commit 226623e took 38.5 minutes, with every row's figure as before within a
       tenth of its margin. The simulations took about 270 CPU minutes, above the 250 aimed at, and
       the specification's aim of 30 minutes is not met.
     - doc/records/ci_time.md, with every row's figures before and after
     - fixed

Review of Rf's value
--------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 39
     - Rf was worked out as 500 squares of the drawn 0.5 um; the kit's card narrows rhigh to 0.42 um,
       595 squares (about 52 Mohm at tt).
     - low
     - Figures worked out again from the card.
     - the datasheet's "Loading vref"
     - fixed
