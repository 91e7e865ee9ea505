# Design failures

## fouref_seq: an unused state code could count down before going to reset
- What: in the first draft of `rtl/fouref_seq.sv`, the down-counter was tested before the state
  was decoded. An unused state code with a non-zero counter therefore counted down, for up to 47
  cycles, before it went to RESET.
- Cause: the branch `count != 0 -> count - 1` came ahead of the `case` on the state.
- Fix: decode the state first. Every phase counts down inside its own case arm, and the
  `default` arm (the 26 unused codes) goes to RESET on the next edge.
- How it was found and checked: it was found by reading the draft before any simulation. It was
  then checked with a scratch Icarus bench that was not kept: forcing 11111 and 00110 gave 10000
  on the next edge.

## fouref_bias: kick too small (CS 10u x 10u)
- Seen: bias_start at tt, plain ngspice, schematic. pbias fell only from 1.20 V to 1.10 V when pd
  fell. The start was left to the standing current, and settle_us was 40.8 us.
- Cause: CS (about 150 fF) against about 2 pF of gates on pbias.
- Fix: CS 30u x 30u, which pulls pbias to about 0.6 x vdd.
- CS is not free to grow: 35u and 40u over-kicked, and settled in 14 to 25 us from above.

## fouref_bias: NMOS diode to cut CS off pbias after the kick
- Seen: plain ngspice, schematic, CS 25u to 40u. With an NMOS diode in series with the kick path
  (MSD), the final ibias moved with CS size (203 to 205 nA at tt), and ss settled in 31 to 44 us.
- Cause: the diode never cuts off. In weak inversion it keeps drawing a current that decays like
  C*n*UT/t out of pbias, which gives a long tail.
- Fix: the diode was removed. CS stays on pbias after the kick.

## fouref_bias: one wide MB2 instead of eight units
- Seen: the loop with ideal RB, plain ngspice. V(rs) was 114 mV at ss, against about 50 mV
  expected, and the loop current came out about twice too high.
- Cause: W=8u against W=1u carries the width shift of the threshold, so K was not 8.
- Fix: MB2 is eight separate instances of MB1's size.

## fouref_opamp: single fingers wider than ~20 um carry too little current
- Seen: op-amp first cut, plain ngspice, tt. The second stage's W=40u L=10u current source carried 0.6 uA
  where 2 uA were meant; a W=60u L=10u device carried less than a W=20u one at the same bias.
- Cause: the kit's PSP card gives wrong currents for one finger much wider than 10 um.
- Fix: every device has fingers of at most 10 um (ng), and the copies of the pbias unit have 2 um fingers
  like the unit, so the narrow-width shift of the threshold cancels.

## fouref_opamp: skewed second stage starved the first stage's gain
- Seen: core with an ideal bias, plain ngspice, tc sweep at tt: VREF rose 33 mV from 27 to 100 C; the
  op-amp's input offset grew to 1.7 mV at 100 C.
- Cause: M6 made twice too wide (a skew meant to start the core) pulled x1 50 to 70 mV below d1, so the
  load M4 left saturation and the first stage's gain fell to ~40 at 100 C.
- Fix: M6 sized for x1 = d1; the core's start-up moved to a sensor on node b (below).

## fouref: the bleed current cannot start the core
- Seen: whole circuit, signoff sim tc at tt, no nodeset: the DC solution sat at VREF = 8 mV with node a at
  9.8 mV, node b at 0.06 mV, gate at 1.11 V.
- Cause: the 10 nA bleed into node a flows through R1 (~1 Mohm), so a rises only ~10 mV, far below the
  diode's knee; the op-amp's pair, both inputs near 0 V, is out of saturation and has no gain to act on the
  5 mV difference at its taps.
- Fix: a start-up sensor in fouref_switches: MSU1 senses b; with b at 0 V a weak pull-up lifts sx and MSU2
  pulls `gate` down through 99 kohm until the mirror conducts. It acts whenever the core is off (not only at
  power-up) and is disabled in power-down. The linear benches now find the live state without a nodeset.

## fouref_mirror: the idle pre-charge copies leaked into vref at 100 C
- Seen: tc at tt, schematic: vref - vraw rose from -0.03 mV at 25 C to +2.3 mV at 100 C, a box TC of
  99 ppm/C; removing the two copies removed it.
- Cause: a copy's drain junction to its n-well at vdd leaks ~110 pA into vref at 100 C (its channel leaks
  ~50 pA the other way); through Rf's 20 Mohm that is mV.
- Fix: an idle copy's source and n-well are driven to vraw (~ vref), so all its terminals sit near 0.5 V.
  vref - vraw is now -0.03 to -0.06 mV over 0..100 C at tt; TC 7.4 ppm/C at tt.

## fouref_mirror: the pre-charge release put +3 mV on vref
- Seen: startup at tt, 10 us ramp: VREF was 503.0 mV just before fast fell and 506.0 mV just after; the
  error then decays with the filter's 0.5 ms.
- Cause: at release the copies' sources fall to vraw, about the drain's voltage, so half of their channel
  charge (~75 fC) leaves through the drain onto Cf. A faster pull (W=4u source switch) did not change it.
- Fix: R3/N is 0.74% short of R3/2 (22.33 units for 22.5), so the copies pre-charge ~3.7 mV low and the
  release step makes it up: 499.4 mV before release, 502.7 mV after, 502.3 mV final (tt, startup).
  The step scales with the copies' gate charge, so it varies over corners; the startup row shows each.

## A light load on vref moved it by millivolts
- Seen: tc at tt with an LDO input gate of thin-oxide sg13_lv_nmos (W=10u L=2u) on vref: vref sat 2.3 mV
  below vraw.
- Cause: a thin-oxide gate at 0.5 V leaks ~5 pA/um2 (kit card, 27 C); Rf is 20 Mohm.
- Fix: the datasheet limits the DC load on vref to 25 pA; the benches load vref with a thick-oxide PMOS
  gate (an LDO's input pair), which draws none in the kit's card.

## Benches: the stability bench's operating point failed at ss
- Seen: signoff sim stab at ss: gmin and source stepping failed, then the transient operating point
  ("timestep too small"), after 5 minutes; psrr, tc and noise converged on the same circuit.
- Cause: nodes that only off devices reach (R3/N's foot behind the open T-switch) made the matrix
  singular along the solver's path.
- Fix: `.option rshunt=1e12` in the linear benches' fixture (0.5 pA into vref at most, ~10 uV).

## ngspice: the itemised noise of the kit's OSDI devices did not seem to add up
- Seen: noise at tt: onoise_total = 56 uV, while one rhigh unit alone itemises 0.9 mV in the noise2 plot.
- Cause: ngspice prints a device's own line as the plain sum of its noise sources' rms values (for an
  rppd divider of two 20 um units, plain ngspice: 3.92 uV = 2.17 + 1.46 + 2 x 0.12 uV, where the device's
  share is 2.62 uV). The sources' own lines are right: their squares add up to the total, to the last
  digit of the schematic's run at tt (50.0756 uV).
- Fix: the noise bench writes the itemised plot, and scripts/noise_share.py adds the sources' squares
  per kit cell and checks them against the total; the row noise_res holds the resistors' share (18.2 uV
  at tt, schematic).
- Follow-up: with rshunt = 1e12 ohm VREF read 1.35 mV lower at tt (psrr's operating point: 500.22 against
  501.57 mV with none); with 1e15 ohm it reads 501.57 mV and the ss operating point still converges. The
  cause, found later by comparing every node of the two operating points (plain ngspice, core_op at tt,
  schematic): vraw is the same to 0.1 mV and only vref moves, because the shunts of the hundred-odd nodes
  on vref's side of Rf (R3/N's string, Rf's own unit nodes) draw about 0.2 nA through its 20 Mohm. The
  benches use 1e15 ohm.

## Benches: the start-up with the 1 ms ramp stopped at ff
- Seen: signoff run, startup at ff with tramp = 1m: "Timestep too small; time = 0.000765505 ... trouble
  with ... xq2_128 npn13g2_nx_vbic", when pd falls with the rail at 1.01 V. The same run with rshunt and
  with itl4 = 100 stopped at the same time.
- Cause: not found beyond the kit note that the npn13G2's self-heating network can stall near zero current.
- Fix: the start-up benches integrate with method=trap (benches/startup.inc); that run then completed.

## fouref: a rail droop at ss moved VREF by over 1%
- Seen: make droop (bench droop, signoff sim at ss, schematic): a 100 mV, 20 us droop of the 1.08 V rail
  after ready; vraw returns within 0.3 mV, but VREF is 8.5 mV (+1 mV forced offset) and 13.3 mV (-1 mV)
  above its value before the droop 130 us later; at tt and ff the change is at most 1.2 mV.
- Cause: during the droop the loop pulls `gate` down to 0.18 V and vraw overshoots to 0.62 V; the idle
  pre-charge copies (source and well at vraw, drain at vref, gate on `gate`) turn on and carry up to 39 nA
  each from vraw into vref past Rf (a debug copy of bench droop at ss, +1 mV offset, saving the copy's ids).
- Tried first: each idle copy's source s_k tied to vref, so that the copy has no drain-source voltage.
  It failed because the copy's thin-oxide gate, still on `gate`, then leaked into vref past Rf.
- Fix: gate switches. While fast is low each copy's gate is cut from `gate` (MGkN, MGkP) and tied to the
  copy's own source (MGkT), so the copy stays off whatever `gate` does. The droop row (at most 5 mV, every
  corner) now gives 0.41 mV at ss (signoff sim droop --corner ss, schematic).

## check_rules: two wide lines too close passed the wide-metal spacing
- Seen: a first draft of `scripts/check_rules.py`, with the separation check in the kit deck's form
  (all the metal against its own wide parts) and KLayout's default shielding. Two 0.5 um Metal1 lines
  0.2 um apart over a 5 um run gave no M1.e violation, while a narrow line at the same space beside a
  wide one did. A notch of 0.2 um between a wide and a narrow arm of one shape also passed.
- Cause: each wide part's edges lie on the metal's own edges, and with shielding on those coincident
  edges block the measurement across the gap.
- Fix: the check runs with shielding off. The case `m1_two_wide` in `tests/cases/rules/` keeps it
  covered.

## Layout: npn13G2 units too close for the pSD rule
- Seen: `signoff run` (drc) on a 4-unit trial array at a pitch of 7.0 by 7.4 um. pSD.b (0.31 um)
  failed between every pair of neighbours.
- Cause: the PCell's pSD reaches 3.35 um to each side and 3.33/3.78 um below and above the
  emitter, so a 7.0 um pitch leaves 0.30 um and a 7.4 um pitch 0.29 um.
- Fix: a pitch of 7.05 by 7.5 um (NPN_PITCH_X, NPN_PITCH_Y in scripts/layout_core.py).

## Layout: via pads below the minimum metal area
- Seen: `signoff run` (drc) on the first trial cell. M2.d (0.144 um2) failed on every lone via
  pad.
- Cause: 0.3 um square pads (0.09 um2) on Metal2 to Metal4, where a via stack passes a layer.
- Fix: 0.4 um pads. The drain's Metal2 strips end 0.05 um short of the diffusion, so that a gate
  pin's pad keeps 0.21 um from them.

## Layout: the ntap1 PCell's buried layer made notches (NBL.a)
- Seen: `signoff run` (drc) on the first whole core. NBL.a (1.0 um) failed at every ntap1 beside
  a pmos row.
- Cause: the deck derives a buried n-layer from every wide n-well and adds the ntap1 PCell's own
  nBuLay. The two outlines overlap with steps narrower than 1 um.
- Fix: well ties are drawn by the script as strips of Activ, Cont and Metal1 inside the row's
  n-well, with no nBuLay. Substrate ties stay kit ptap1 PCells.

## Layout: long MOS rows too far from their ties (LU.a, LU.b)
- Seen: `signoff run` (drc) on the first whole core. LU.a failed along M7 (208 um of fingers)
  and the input pair, where there was one 1 um well tie at the end of each row. LU.b failed on the
  20 um tall T-switch devices.
- Fix: every MOS row has two tie strips along its whole length, one above the gate straps and
  one below the drain bars. They are joined at the row's left end, so no diffusion lies more than
  about 12 um from a tie.

## Layout: a block behind another crossed its pins
- Seen: the layout script's own stub check, when the mirror, the op-amp rows and the input pair
  were stacked in one column. A far block's stubs met the near block's pins at most offsets.
- Cause: a far block's stubs run across the near block, which has a pin every 3 um.
- Fix: only blocks with few pins stand behind another (the capacitors behind the mirror, the
  mirror's resistor matrix behind the input pair, the op-amp's rows behind the core's resistor
  matrix). The script steps a far block aside in 0.7 um steps until its stubs clear, and it counts
  the matrices' and the npn array's own Metal3 as obstacles.

## Layout: two stubs of one net side by side
- Seen: `signoff run --only drc,lvs` on the first stacked floorplan. M3.b, M4.b and V3.a failed at
  the left edge of the core's resistor matrix.
- Cause: the stub check let stubs of one net pass at any distance. Near the matrix's left end two
  stubs of one net stood closer than 0.62 um without coinciding, so their pads left notches and
  their Via3 cuts overlapped into one odd-sized cut.
- Fix: stubs of one net may coincide exactly, but otherwise keep the same distance as stubs of
  different nets.

## Layout: the core's schematic holds estimated wire loads
- Seen: `signoff run signoff/fouref_core.toml` (lvs). It refuses the schematic's XCW...
  cparasitic instances as ideal elements that can't be drawn.
- Cause: the schematic still carries the wire loads that stood in for the layout.
- Fix: the XCW lines leave spice/fouref_opamp.spice and scripts/gen_core.py's netlists now that
  the layout exists. A copy of the three files without them matches the layout (LVS, DRC and
  extraction pass). Until they go, the row fouref_core:lvs in signoff/pending holds the item open.

## fouref_bias: the bleed stack's foot floated in power-down
- Seen: bench reenable at ff (signoff sim, schematic): en low from 100 us to 200 us, then high. The run
  stopped with "Timestep too small; time = 0.000206504 ... trouble with xq2_128 npn13g2" and "The
  temperature limiting function received NaN", as pd fell at 206.5 us. Integration was not the cause, since
  gear stopped at the same time. At ff, 1.08 V, 100 C the psrr and noise benches found no operating point
  (gmin and source stepping failed, then the transient operating point, after almost 9 minutes).
- Cause: in power-down the bleed stack (ML1 to ML10, gate at pbias = vdd) and S9 are all off, so its foot
  lo had no DC path. It leaked up to 1.23 V within tens of us, and S9 then tipped that charge into node a.
  The output stack's node io, under S8, did the same. Debug copies of the run deck showed it. A 1 Gohm
  resistor from lo, io and l1 to l9 to vss let the run pass pd's fall, and so did one on lo and l1 to l9
  alone. 100 pA into nodes a, b and q2, or 100 Mohm on the op-amp's tail and d1, did not help. A
  power-down of 10 us passed, while 50 us and 100 us failed.
- Fix: S10 and S11 hold io and lo at vss while pd = 1. Each is two minimum NMOS in series, which leaks
  about 0.2 nA at ff 100 C. The re-enable at ff then settles in 67.3 us. The psrr and noise benches
  find the live state at ff, 1.08 V, 100 C without a nodeset (VREF 502 mV, 7.86 uA). bias_start gives
  7.35 / 2.23 / 8.13 us at tt / ss / ff, and the bleed at ff is 14.15 nA, down from 14.34 nA.

## fouref_bias: the bleed into node a tilted VREF over temperature, and could not go
- Seen: make crossings, tc at ff MOS with wcs passives and hbt (schematic): 52.2 ppm/C at 1.32 V and
  35.1 ppm/C at 1.08 V, VREF rising almost linearly (+26 uV/C).
- Cause, in part: the 10 to 14 nA PTAT bleed adds to Q1's branch only, about 1% of it, with a ratio to
  the branch current that follows the bias generator and the MOS corner. Without the bleed the same runs
  gave 37.8 and 20.9 ppm/C (signoff sim tc --corner ff_wcs, schematic). The rest is the mirror's output
  resistance (M10 against M8 moves from +1460 to -663 ppm over 0 to 100 C at 1.08 V, as node a falls from
  606 to 436 mV) and the op-amp's systematic offset drift (+23 to +159 uV at ff), from probe runs (plain
  ngspice, dc temp 0 to 100, schematic, decks in build/ that are not committed).
- Tried: the bleed removed. coldstart and start_nopor still started, but the op bench (10 us ramp with
  the rail's ripple) settled at VREF = 126 mV with 3.8 uA of supply current at tt (signoff sim op, on the
  schematic and on the extracted core). The start-up sensor lets go once node b passes its threshold
  (about 0.3 V, a quarter of the branch current), and above that the taps differ by less than the
  op-amp's offset (the dead band of design review finding 5). The bleed is what holds their sign there.
- Fix: none for this term. The bleed stays, and tc at ff_wcs meets its row (at most 60 ppm/C) but not
  the stretch row (35 ppm/C).

## Benches: the extracted core's operating point never converged
- Seen: signoff run signoff/fouref_core.toml, core_op at tt, ss and ff with the extracted core: gmin
  stepping still running after 15 minutes; the schematic's converges in 17 s.
- Cause: the extraction gives each rppd and rhigh unit a floating node for its poly body (362 and 66
  of them, capacitors only), which signoff ties to ground through 1e15 ohm. That conductance is below
  ngspice's default pivot threshold (1e-13), so the matrix reads singular at the end of every gmin step.
  (The "temperature limiting function received NaN" notice comes from any npn13G2 at zero bias, the
  dummies included, and is printed on the schematic too; it only starts the gmin stepping.)
- Fix: `.option pivtol=1e-18` beside rshunt in both fixtures. The extracted core_op at tt then gives
  500.651 mV in 20 s (plain ngspice on signoff's deck), the schematic 500.633 mV.

## Benches: the re-enable run stopped as pd fell again
- Seen: signoff sim reenable --corner tt on the extracted core: "Timestep too small" at 206.5 us, in a Q1
  unit, as pd falls for the second start. The same deck run by plain ngspice with trap, with gear, with
  and without KLU, and with the default pivot threshold stops at the same time. The schematic's run
  passed (settle_us 72.8 us); with the sensor on vraw (see the false state below) it stopped the same
  way, in a Q2 unit.
- Probes (plain ngspice on signoff's schematic deck at tt with the sensor on vraw, run to 207 us): the
  run stops 4 ns after the clock edge at which pd and dis fall, with nodes a, b and q2 at -0.2 to
  -0.3 mV after 100 us of power-down and the bleed stack's inner nodes l1 to l9 left 60 to 110 mV above
  vdd by pbias's step at power-down. It still stopped with gear, with gmin = 1e-11, with the npn13G2
  self-heating off (selft = 0), with trtol = 1 and with 1 Gohm from l1 to l9 to vdd. It passed with
  reltol = 1e-3, with chgtol = 1e-16 and abstol = 1e-13 (which then stopped at ff, extracted), and
  with the sequencer model's output delay at 1 ns instead of 200 ps.
- Cause: numerical, not found in the circuit; the step control fails at the coincident edges of pd and
  dis with the core at zero bias.
- Fix: benches/reenable.sp sets xmu = 0.3, which damps the trapezoidal rule with backward Euler, and
  keeps the configuration's tolerances. The extracted core then re-enables in 72.7 / 56.6 / 73.5 us at
  tt / ss / ff with ready_early 0 (signoff sim reenable --corner C). The coldstart bench, which ran with
  the configuration's gear and stopped the same way in mismatch sample 2 at tt (17.7 us, CI on a clean
  clone), now integrates with trap and xmu = 0.3 too.
- Still open: with that setting the coldstart bench stopped the same way at the crossing ss_bcs (18.0 us,
  make crossings on commit 29242e6), where it had started before. The damping moved the failure rather
  than removing it. The start without POR that it stops in is followed up below.
- Later: benches/transient.inc holds the solver settings that every whole-circuit transient shares
  (trap, KLU, rshunt, pivtol). With xmu = 0.3 added there for every bench, the start-up at ff with the
  1 ms ramp stopped again at 765.5 us, in an npn13G2 unit as pd fell (signoff sim startup --corner ff
  --at tramp=1m, extracted, with the follower of the entry below in the sensor), so reenable.sp and
  coldstart.sp damp trap themselves and the other transients run as they did in CI before.

## fouref: the start without POR relaxes through 1 to 3 collapses before it locks
- Seen: the coldstart bench (por held at 0) stopped with "timestep too small" in an npn13G2 unit, 17.7
  to 20.2 us into the run, in about one run in 50 with each setting tried, each time in another case:
  ss_bcs with steps of up to 0.5 us (make crossings, commit 29242e6), mismatch sample 7 at ss with
  0.2 us, and, with the follower tried below, sample 27 at tt with 0.2 us and trtol = 1 and sample 28
  at tt with Sparse in place of KLU (copies of the coldstart deck with each setting, signoff sim on a
  scratch configuration, extracted). Every run that finished ended alive.
- Waveforms (a copy of the coldstart deck that writes a, b, gate, vraw, x1 and the sensor's sx,
  schematic): the sensor pulls gate from vdd to 0.1 to 0.3 V within 0.5 us of pd's fall. Through the
  Miller capacitor it drags x1 to -0.25 to -0.29 V, where the drain junctions hold it. The core
  overshoots (vraw 0.74 to 0.89 V), the sensor lets go, and the op-amp, whose first stage has to bring
  x1 back from below ground, lets gate rise past the operating point until the core carries almost no
  current (vraw 7 to 100 mV). The sensor then fires again. At tt / ss / ff the core collapses 2 / 3 / 1
  times before it locks, within 25 us of pd's fall.
- Tried (schematic, collapses at tt / ss / ff, then ss_bcs and ff_wcs): RU two times longer (2 / 3 / 1),
  four times (0 / 1 / 0), six times (0 / 0 / 0, but 2 at ss_bcs, and at tt the core crept up with vraw
  near 0.2 V for 15 us); a switch that held x1 at vss while the sensor fired (with RU as drawn 0 / 1 / 0
  and 1 at ss_bcs; with RU four times longer the core did not start at any corner, and at ff the
  switch's leakage moved vraw by 3 mV).
- Tried: a follower that lifts x1 (gate sx, source x1, fed from vdd through a device gated by pdn)
  instead of the pull on gate through RU. It removed the collapses at tt, ss, ff, ss_bcs and ff_wcs
  (schematic), and with a 0.15u x 40u feed the start-up at ff with the 1 ms ramp, the re-enable at tt,
  ss and ff and 95 coldstart runs finished (extracted); with a minimum feed ngspice stopped at pd's
  fall in the first two. But the linear benches' operating point at ss, 1.32 V, 100 C no longer
  converged in CI on commit 431df64 (VBIC's temperature limiting got NaN in the first Newton iteration,
  then gmin and source stepping and the transient operating point failed, for 11 minutes). Op-only
  copies of the 19 linear-bench points of that run: with KLU two failed and one settled in a false
  state; without the nodeset three failed; more Newton iterations or gmin and source steps did not
  help. With the follower's feed and follower swapped it converged, but VREF rose by 1.4 mV from the
  follower's leakage. The follower was taken back. A third form, a 0.15u x 40u follower fed from vdd
  through a minimum PMOS gated by pd, did worse in op-only copies of the same 19 points (three found
  no operating point within 150 s, one settled in a false state), and was not built.
- Tried: slowing the sensor instead (scratch copies of fouref_switches, coldstart, schematic,
  collapses at tt / ss / ff and the time to lock): as drawn 2 / 3 / 1 (31 / 40 / 27 us); a cap_cmim on
  sx of 20 um square 1 / 1 / 0, of 25 um 0 / 2 / 0, of 30 um 0 / 1 / 0 (58 / 98 / 24 us), of 40 um
  0 / 0 / 0 (76 / 108 / 29 us); an RC (4 rhigh units, 0.9 pF) into MSU2's gate 0 / 2 / 0. At ss the
  sensor let go slowly, sx held near 0.5 V by the weak MSU1 while b rose from 0.31 to 0.47 V.
- Tried: the 40 um cap_cmim on sx, built (signoff sim coldstart at tt, ss and ff with their 30, 30 and
  30 mismatch samples, extracted core): in all 93 runs vraw never fell back below 450 mV once it had
  reached it, and locked within 29 to 110 us. But the op bench at tt gave VREF 497.88 mV at vraw and
  194 mV at the pin (signoff sim op --corner tt). Its waveform shows why: the core collapses as POR
  releases (vraw 0.83 V at 35 us, 7 mV at 45 us), and the slowed sensor fired only at about 75 us,
  after the pre-charge had started, so the pre-charge missed and vref crawled up through the filter.
  The fast sensor catches that collapse within a few us in the circuit as drawn. The cap was taken
  back.
- Analysis: both collapses, after the sensor's pull and after POR's, come from the op-amp's recovery
  once `gate` has been forced low and x1 dragged below vss through Cc. A sensor slow enough not to
  fire twice is too slow to catch the collapse after POR, so the remaining fix lies in the op-amp
  (a clamp or a faster recovery of x1), inside the drawn core.
- State: unmet and pending, as row start_nopor_clean (coldstart.dips, at most 0, every corner) with
  these attempts as its out_of_reach records (doc/records/start_nopor_clean_1.md to _3.md). The start
  without POR is the second line behind POR and the charged CS, and it ends alive in every run that
  finished.
- Numerics: the stops are on the step's truncation estimate, not its Newton iteration: a stopped run
  (tt sample 12 with the follower, at 17.6 us, gate at 17 mV) finished with trtol = 1000 and with
  chgtol = 1e-12 but not with itl4 = 50; the cause inside the npn13G2 card is not found. The coldstart
  bench now takes steps of at most 0.1 us with trap damped by xmu = 0.3; with the sensor as drawn, its
  30 mismatch samples at tt, ss and ff, its three corners and the crossings ss_bcs and ff_wcs all
  finished alive (95 runs, signoff sim, extracted). With the follower the same set gave, per setting:
  xmu = 0.3 with 0.2 us steps, 2 stops; gear with 0.2 us, 1; chgtol = 1e-15, 3; chgtol = 1e-13 with
  0.5 us, 14; xmu = 0.3 with 0.1 us, 0.

## Benches: the op bench read VREF before the output filter had settled
- Seen: after MSU1 was made six times weaker, vref_typ moved by 2.09 mV (499.58 to 501.67 mV, CI, tt,
  extracted), while the extracted core's .op moved by 0.12 mV. The startup records at the 10 us ramp
  still fell by 0.6 to 2 V/s at their end, with a tail of 0.55 ms (ff) to 1.3 ms (tt) measured from the
  records, and with the 1 ms ramp VREF was 2.4 mV above its final value at the record's end at tt.
- Cause: the op bench averages VREF from 180 to 240 us and the startup bench judges against the mean of
  its last 50 us, both long before the output filter (Rf Cf) has carried away what is left of the
  pre-charge's error (1 to 2 mV).
- Fix: VREF's DC value is read at vraw, the filter's input, which equals it at DC but for the leakage
  into vref times Rf (0.06 / 0.02 / 0.22 mV at tt / ss / ff in an .op on the schematic). The op bench
  prints vraw's mean as vref_mv and the pin's as vref_pin_mv; settle.py takes the final value from vraw
  (--final-from) and checks that vraw has settled (--tau, with the tail's own time constant).

## fouref: the extracted core starts into a false state at ff, 1.08 V, 100 C
- Seen: make crossings, op at ff --at vdd=1.08 on the extracted core: VREF 114 mV with 4.6 uA of supply
  current; the schematic's run at the same point gives 502.9 mV (signoff sim op --corner ff --at
  vdd=1.08 --schematic). stab at that point prints no phase margin.
- State at 240 us (plain ngspice on signoff's deck): vraw 66 mV (a branch current of about 0.14 uA),
  a 150 mV, b 136 mV, the op-amp's inputs 75 and 69 mV with the bleed's sign, tail 310 mV, x1 277 mV,
  d1 265 mV, gate 777 mV, the sensor's node sx at 83 mV.
- Cause: with its inputs near 70 mV the pair's tail sits at 310 mV, so x1 cannot rise past about 280 mV,
  which only balances M6 against M7 at ff, 100 C. The first stage then cannot pull `gate` down although
  its inputs have the right sign. The start-up sensor on node b lets go below that point, because at
  ff, 100 C MSU1 already out-pulls its 10 to 30 nA pull-up with b at about 0.1 V. The DC state is the
  same in the schematic; its start-up only happens to pass by it.
- Reproduced on the schematic: a transient of 100 us from the false state (.ic on a, b, the taps,
  tail, d1, x1, gate, vraw, vref and sx; plain ngspice on signoff's stab deck at ff, 1.08 V, 100 C)
  stays there (a 144 mV, vraw 58 mV at 100 us).
- Tried: M6 wider, so that the capped x1 out-pulls M7. W = 9u instead of 8u already left the state,
  so the old M6 sat at the edge, but a wider M6 only buys n UT ln(W ratio), about 30 mV at 100 C for
  twice the width, and moves x1's resting point, and with it the systematic offset.
- Tried: the sensor on vraw instead of node b. vraw is I R3, 0.5 V live at every corner and
  temperature and 0.06 V in the false state, while b falls to 0.43 V live at 100 C and sits at 0.14 V in
  the false state. With MSU1 at 0.3u x 20u, the sensor fired from the false state up to 6 times that
  W/L and failed at 8 times; at ss, 1.08 V, 0 C it let go (sx at 12 mV) and still would at 1/8 of the
  W/L. On the schematic the op bench at ff, 1.08 V gave 502.98 mV, startup 61.0 / 62.3 / 57.4 us
  (tt / ss / ff), droop 0.59 / 0.43 / 2.53 mV, and on the extracted core the op bench at ff, 1.08 V gave
  502.16 mV and 30 start_nopor samples all started. But the extracted core's operating points then
  converged by chance: stab at ff and psrr at ff, 1.08 V, 100 C failed with Sparse 1.3, psrr at tt,
  1.32 V, 100 C failed with KLU, and a nodeset on the sensor's nodes helped one and broke another
  ("pivot not found" and singular matrices in npn13G2 internal nodes, then gmin stepping, source
  stepping and the transient operating point failed). The sensor closes a second loop of high gain
  around the mirror (vraw is linear in the current, node b logarithmic). With CI's operating points
  at stake the sensor went back to node b; the attempt's netlists are not kept.
- Fix: the sensor stays on node b with MSU1 six times weaker, 0.3u x 60u for 0.3u x 10u, so that it
  holds in the false state and still lets go live. From the false state (schematic, transient from
  .ic) the sensor held with L = 15u and fired with L = 20u; live, sx sits at 49 mV at ff, 1.08 V, 100 C
  and at 24 mV at ss, 1.08 V, 0 C (0.23 V at ff with L = 200u, where MSU2 begins to conduct). On the
  extracted core at ff, 1.08 V, 100 C: op 502.52 mV, stab pm 48.0 deg, psrr 40.5 dB (signoff sim op,
  stab, psrr --corner ff --at vdd=1.08). The row start_ff_low of signoff/fouref.toml keeps the case.

## Benches: the tc sweep lost its operating point far from the deck's temperature
- Seen: with the sensor on vraw (the attempt above), the tc bench at ff on the extracted core found no
  operating point at the start of its sweep from 25 C while the deck's .temp was 100 C (gmin, source
  stepping and the transient operating point failed). A plain op at 25 C converged, and so did the
  sweep when it began at 95 or 100 C.
- Fix: the tc bench starts both of its sweeps at the deck's .temp on the 5 C grid
  (tests/test_bench_measures.py: test_tc_start).

## Model: the npn law fitted over a wide current range missed VBE at 100 C
- Seen: with Q1's and Q2's arrays simulated at 0.2 to 1.7 uA, the fitted law VBE = NF(T) VT ln(I / IS(T))
  missed Q2's VBE by up to 194 uV (at 0.2 uA and 100 C) and by 20 to 40 uV at 0 to 80 C (model bench at
  tt, scripts/model_bench.py run by hand on signoff's header and netlist of commit 6d77005, extracted
  core). ΔVBE reaches VREF about 4.2 times over (R3/R0), so that alone was worth up to 0.8 mV of the
  1 mV that the model row allows.
- Cause: at 2 nA a unit Q2's leakage at 100 C is no longer small beside its current, and a second,
  recombination-like term bends VBE against ln I at every temperature. One straight line in ln I over
  a decade cannot follow both.
- Fix: the arrays are simulated at 0.8, 1.0 and 1.25 times the current of an ideal core (NF VT ln 8 / R0
  at each temperature), close to where they work. The largest residual fell to 57 uV (Q2, tt), and the
  bench fails when the model's own currents leave that range.

## Model bench: the servo on the op-amp's input found a saturated state
- Seen: the block deck that reads the op-amp's offset and the mirror's ratios holds M8's current at its
  target through a B-source on the op-amp's inverting input. With a plain gain of 1e7 V/A the operating
  point settled with `gate` at vdd, M8 off and the input 11 V away from the other (tt, by hand), with
  either sign of the gain.
- Cause: with the input unbounded, a state with the op-amp saturated and the mirror off also solves
  the servo's equation; the first Newton iterations reached it.
- Fix: the servo's output is limited to 50 mV about the other input (0.05 tanh), far above the offset
  (tens to hundreds of uV), so no saturated state solves it. The bench fails when M8's current misses
  its target by more than 0.1%.

## Build: two layout builds side by side failed in the kit's PCell library
- Seen: in the CI run of commit 4aee1b0 the planted fault r0_one_unit_short failed to build: `make
  layout` in signoff's copy stopped in sg13g2_pycell_lib with "No such file or directory:
  /tmp/via_stack_code_pre.py". The same fault built and was caught in the CI run of commit 8069214.
- Cause: the kit's PCell library writes a preprocessed module to a fixed name in the temporary folder
  and deletes it after loading. signoff builds its fault copies side by side, so one build deleted the
  file that the other was loading.
- Fix: the layout rule gives each build its own TMPDIR (build/tmp), which the library honours.

## fouref_mirror: the pre-charge copies carried 0.45% more current than M10
- Seen: an .op of the whole circuit with fast held high (plain ngspice on signoff's schematic deck, tt,
  four copies into R3/4): vref sat 2.6 mV above vraw. The copies' degeneration strings dropped 151.45 mV
  against M10's 150.78 mV.
- Cause: a copy's n-well sits on its source switch's node, but M10's well was on vdd, so M10 alone saw
  the switch's drop (7.5 mV at tt) as body bias.
- Fix: M8, M9 and M10 each have their n-well on their own switch node (w8, w9, w10), like the copies.
  The same .op then gave vref 0.38 mV above vraw, of which 0.25 mV is the T-switch's drop.

## fouref: the core collapsed after POR and missed the start-up at the fast clock
- Seen: startup at ff MOS with wcs passives, 1.32 V, 100 C, clock at 1.2 MHz, 10 us ramp (extracted core,
  before this change): vraw rose to 0.93 V under POR, fell to 123 mV within 5 us of por's fall and was
  still settling when FAST ended, so VREF was released 6 mV low and missed the start-up row.
- Cause: POR's pull on `gate` drags x1 below vss through the Miller capacitor. Once por falls, M6 stays
  off until the first stage has brought x1 back, while M7 lifts `gate` until the core carries almost no
  current. The 16-cycle BIAS phase was also shorter than the bias generator's 19.8 us at ss MOS with bcs
  passives, 1.08 V, 0 C, at 1.2 MHz.
- Fix: XMJ joins x1 to the load's diode d1 while por is high, so x1 stays near its working level. d1 is a
  port of the drawn core for it. After POR, vraw now falls no lower than 377 mV at that corner (schematic),
  and the sequencer gives BIAS 32 and FAST 96 clock periods.
- Tried: a second switch that joined x1 to d1 while the start-up sensor fired. It made the start without
  POR worse (coldstart dips 3 / 5 / 3 at tt / ss / ff, against 3 / 4 / 2 without it, schematic), and was
  taken out.

## fouref_mirror: the release step grows as the load on vref shrinks
- Seen: startup at tt, ss and ff with the copies matched (schematic, 10 us ramp): VREF stepped up by 3.4,
  2.9 and 4.4 mV as fast fell with no load on vref, and by 1.2, 1.0 and 1.5 mV with 50 pF.
- Cause: the four copies' channel charge leaves through their drains into Cf and the load when they turn
  off. The step scales with 1 / (Cf + CL).
- Fix: R3/4 is 0.5% short, so the copies land about 2.5 mV low and the step brings VREF to within
  -1.8 to +1.2 mV of its final value over the load range.

## Layout: the capacitors could not step clear of the wider mirror
- Seen: `make layout` after the mirror grew to four copies: "stubs of gate (mirror) and a (caps)
  collide".
- Cause: a block behind another may step aside in 0.7 um steps, and 100 steps no longer reached a place
  where the capacitors' stubs clear the mirror's pins.
- Fix: up to 400 steps. The core grew from 559 x 375 um to 634 x 382 um.

## Benches: the start-up stopped in mismatch samples at ff with the 1 ms ramp
- Seen: `signoff sim signoff/fouref.toml startup --corner ff --at fclk=1.2meg --at tramp=1m --at cload=0
  --schematic --samples 8`: samples 2, 4 and 7 stopped with "timestep too small" at 763.76 us, in a Q1 or
  Q2 unit, as pd fell with the rail at 1.01 V. The nominal run passed.
- Probe (plain ngspice on signoff's deck of sample 4, the nodes written to 764 us): as pd falls, the
  sensor's pull on `gate` drags x1 to -0.24 V through Cc, and the pair's capacitances pull nodes a and b
  10 mV below vss while the npn arrays carry no current.
- Tried on those samples (plain ngspice on signoff's decks): xmu = 0.3, gear, Sparse in place of KLU,
  steps of at most 0.1 us, and a switch that joined x1 to d1 while the sensor fired. Each failed in at least
  one of them.
- Fix: the startup bench sets chgtol = 1e-13 C (default 1e-14), which all three samples passed. The
  cause inside the npn13G2 card is not found.

## Model bench: the filter's operating point failed in the second pass
- Seen: on commit fcc5276 the model bench stopped in loop_second.sp at tt, on the schematic and on the
  extracted core. The temperature sweep of the deck converged, but the operating point at 27 C for the
  output filter's transfer failed after gmin and source stepping, with NaN in the op-amp. The first
  pass, about its own operating point a fraction of a mV away, had converged, so the row model could
  not be judged.
- Cause: the nodeset left the op-amp's inverting input, its first stage and its tail to Newton, which
  diverged from there.
- Fix: the nodeset also starts inm, d1 and the tail at 0.28, 0.27 and 0.47 V, the live levels that
  benches/fixture.inc uses. Both passes then converged at tt, ss and ff (model bench on commit cfcc5eb,
  extracted core).

## Model bench: the start-up deck stopped before pd fell
- Seen: the first draft of the start-up deck drove the controls with B-sources, v(vdd) times a pwl of
  time. Past their last point the controls ran off along their last slope, to -8 kV. With a flat last
  point added, trap stopped with "timestep too small" in a Q2 unit at 15.4 us, just before pd fell (tt,
  schematic), and gear stopped there at ff.
- Cause: a B-source's pwl carries its last slope on, and its edges are no breakpoints, so the step ran
  into pd's 5 ns edge.
- Fix: each control is a voltage source's pwl, which gives breakpoints, through a kit buffer, as the
  sequencer's cosimulation drives them. The deck then ran with trap at tt, ss and ff.

## fouref_mirror: the T-switch's stack failed M2.b with an even number of fingers
- Seen: `signoff run signoff/fouref_core.toml --only drc,lvs` after MTB and MTD were made 60 fingers of
  1 um each. M2.b (Metal2 space or notch, 0.21 um) failed at four places in the mirror's NMOS row.
- Cause: the layout script puts a device's drain pin halfway along its drain bar. With 30 drain strips
  the middle falls between two strips, and the pin's 0.4 um pad left a 0.17 um notch to each of them.
- Fix: 62 fingers (31 drain strips), so the pin lands on a strip. DRC and LVS pass.
- The trim switches have 4 and 20 fingers (2 and 10 drain strips). The layout script now lands a
  drain pin on the nearest strip wherever its pad would come within a space of that strip, so an even
  count is drawn without the notch.

## fouref_mirror: four idle copies leaked into vraw at 100 C
- Seen: tc at ff rose from 16.0 to 22.7 ppm/C with four copies (signoff sim tc --corner ff, extracted),
  and the model bench found vraw 1.2 mV below its final value while fast was high at ff.
- Cause: an idle copy's source node is tied to vraw, and its off supply switch MSkP (1u x 0.5u) has
  the whole rail across it. Four of them put about 2 nA into vraw at ff, 100 C, +0.97 mV of VREF (.op
  at ff with and without the switches, schematic).
- Fix: the supply switches and their twins are 1u x 2u, which leaves +0.25 mV. The matched on-drop
  grows to about 30 mV in every branch, and VREF at ss, 1.08 V, 0 C moved by 7 uV.

## Model bench: the loop deck's sweep failed at its cold end
- Seen: CI on a clean clone of commit 10672c0: the model bench at tt stopped in loop_first, whose first
  operating point of the .dc sweep over 0 to 100 C failed (gmin and source stepping, then the transient
  operating point), and its start-up deck at ss stopped with "timestep too small" in an npn13G2 unit as
  pd fell. The row model could not be judged.
- Cause: the nodeset that helps the filter's operating point at 27 C misleads the first point at 0 C
  (the same deck without it, or swept from 100 C down, converged at tt, ss and ff in plain ngspice on
  signoff's decks). The start-up deck stopped in the same way as the startup bench's mismatch samples.
- Fix: the loop deck sweeps from 100 C down and sorts its rows, and the start-up deck sets chgtol =
  1e-13 C as the startup bench does. `signoff sim signoff/fouref.toml model --corner tt,ss,ff` then gave
  err_mv 0.120 / 0.086 / 0.430 (extracted).

## fouref_core layout: R3/N's trim units were off the drawing grid
- Seen: `signoff run signoff/fouref_core.toml --only drc,lvs -j 2` on the first layout with the trim
  segments (working tree at commit 31a966b). LVS passed, and DRC failed rule 3.1 (every shape on the
  5 nm grid) in 12 layer checks, at the units of R3/N's trim segments in rppd_mirror.
- Cause: scripts/gen_core.py wrote R3/N's trim unit as l=2.836u (38 um x 0.3 / 4 x 0.995 = 2.83575 um,
  printed to four digits). That is no multiple of 5 nm, so one head of every such unit lay off the grid.
- Fix: gen_core.py rounds every unit length it writes (trim units and part units) to the 5 nm grid,
  and sizes R3/N's part from the rounded trim unit (2.835 um, the part now 9.935 um), so R3/N at code
  000 keeps its length to within 1 nm. DRC and LVS then passed, and the whole
  `signoff run signoff/fouref_core.toml -j 2` ended SIGNOFF PASS.

## fouref_mirror: the pre-charge did not follow the trim code
- Seen: `signoff sim signoff/fouref.toml startup --corner ff --schematic --at trim=3,4` on commit
  ff6921b. The copies landed vref 0.21% below its final value at code +3 and 0.59% below at code -4,
  so the landing moved with the code by 0.054% a step.
- Cause: R3/N's trim unit was scaled from R3's by length (2.835 um against 11.4 um). Each rppd unit's
  two heads add about 70 ohm whatever its length (the kit's card at tt gives 9832.8, 2998.9 and 798.4
  ohm at 38, 11.4 and 2.835 um), which is 9.5% of the short unit and 2.4% of R3's. R3/N's step was
  about 7% larger than a quarter of R3's.
- Fix: scripts/gen_core.py sizes R3/N's trim unit by resistance, counting the heads as 0.273 um of body
  (2.63 um). The same run then gave landings of -0.37%, -0.34% and -0.41% at codes 0, +3 and -4.

## Trim: the trimmed VREF left +-0.5% over temperature and supply
- Seen: `signoff sim signoff/fouref.toml trim_span --corner tt --samples 10` on commit 9a7225d (extracted
  core): after the trim to 500 mV at 27 C and 1.2 V, sample 6 fell to 497.31 mV at 100 C and 1.08 V,
  2.69 mV from 500 mV against the row's 2.5 mV.
- Cause: the band over 0 to 100 C and 1.08 to 1.32 V is not centred on the value at 27 C and 1.2 V. The
  nominal circuit runs 0.89 mV below it (100 C, 1.08 V) and 0.16 mV above it (45 C, 1.32 V), so a trim to
  500 mV leaves every part low at the hot end, and a part left 1.35 mV low by the code's step went on
  down by 1.34 mV.
- Fix: the trim aims at 500.35 mV, the centre of the nominal band (AIM_MV in scripts/trim_bench.py and the
  datasheet's procedure). The same 10 samples then span at most 2.09 mV from 500 mV.

## Benches: the stab bench ran with the trim pins left open
- Seen: CI on a clean clone of commit 9f210b1: the rows pm and pm_ends had no figure at ss, because the
  operating point of the stab bench failed (gmin and source stepping) and ngspice's transient fallback
  found the core off (VREF 3.3 mV, 8.8 uA).
- Cause: the stab bench wraps the circuit in its own subcircuit fouref_probed to place the probe, and
  that wrapper named trim0..trim2 on its instance of fouref_open without having them as ports. ngspice
  made them three nodes inside the wrapper that nothing drove, so the switches' gates and the inverters'
  inputs floated. The other corners converged to some code by chance. scripts/sigma_parts.py's deck also
  still placed fouref with its old eight pins.
- Fix: fouref_probed passes the trim pins through to the fixture's sources, and sigma_parts.py includes
  benches/trim.inc and places the pins. `signoff sim signoff/fouref.toml stab --corner ss --at temp=0`
  then gave 61.96 deg, and 60.89 deg with fast held high.

## Bias generator and switches layout: narrow devices' gates floated
- Seen: `signoff extract` on the first layouts of fouref_bias and fouref_switches. LVS failed, with the
  gates of MS3 to MS7 (w = 0.15 um), S2A, S2B, MSUPA and MSUPB on nets of their own.
- Cause: the kit draws a MOS under 0.3 um wide as a dog-bone. Its gate poly ends 0.055 um short of
  the strap that lc.mos draws 0.18 um above the contacts. Once bridged, the same devices' drain vias
  failed M1.d, V1.c1 and M2.c1, because their contact strips are shorter than a via's pads.
- Fix: lc.mos (scripts/layout_core.py) adds poly from every such gate up to the strap, and Metal1 and
  Metal2 pads 0.36 um tall on every drain strip shorter than that. No device of the core is that narrow,
  so its layout did not change. LVS and DRC of both blocks then passed.

## fouref_switches layout: rppd units at 1.26 um failed Sal.b
- Seen: `signoff run signoff/fouref_switches.toml`. DRC failed Sal.b (SalBlock space 0.42 um) 23 times
  in switches_rppd.
- Cause: the 0.5 um units cannot abut as the core's 1 um units do, because half a pitch (0.43 um) is
  too short for a string's Metal3 step beside the next stub. At 1.26 um the SalBlock, 0.2 um beyond
  the poly on each side, left gaps of 0.36 um.
- Fix: the matrix's own pitch of 1.4 um, which leaves 0.5 um of SalBlock space.

## Layout: the bias generator's resistor row collided with itself
- Seen: with RB's units (w = 0.5 um) at the core's pitch of w + 0.36 um, scripts/layout_bias.py stopped
  with "stubs of rs (bias_rb) and rs (bias_rb) collide". At w + 0.74 um the cell came out 224 um wide,
  bias_rb stepped 106 um aside, and at w + 0.76 um the kit's deck found Sal.b between the units.
- Cause: a string's bottom end steps aside by half a pitch on Metal3, which at these pitches is at or
  below the 0.62 um that lc.channel keeps between stubs, so the block collided with itself wherever
  rounding did not put the two just far enough apart. A gap between rppd units must also leave 0.42 um
  between their SalBlocks, which reach 0.2 um beyond the poly.
- Fix: the units stand at w + 0.82 um. The build, DRC and LVS then passed.

## fouref_bias: the start-up kick lands high on the extracted block
- Seen: bias_start at ss in the CI run of commit c7f0c12, the first with fouref_bias extracted: 16.3 us
  to within 5%, against 2.4 us on the schematic; 22.9 us at ss_bcs (crossings, commit d33bd47). The row
  (at most 50 us) is met.
- Cause: the extracted wiring adds about 125 fF to pbias. CS shares its charge with more capacitance,
  pbias lands at 0.612 V instead of 0.596 V, ibias starts 12% low, and the loop's slow approach then
  sets the time. CS (30 x 30 um) was sized on the schematic with estimated loads.
- Fix: none yet. A larger CS would land lower at ss but moves the landing at tt and ff as well; it is
  open as design review finding 37.

## Trim bench: KLU lost the operating point at one code
- Seen: the trim bench with `.option klu` in its deck, `signoff sim signoff/fouref.toml trim --corner tt
  --samples 0` on the extracted blocks. Code -3's operating point, the third of the table, reported a
  singular matrix at an npn13G2 unit's thermal node, failed gmin and source stepping, and fell back to
  ngspice's transient operating point, which was still running after 8 minutes. With Sparse the whole
  table takes 83 s. One operating point at code 0 had taken 6.6 s with KLU and 13.6 s with Sparse, with
  VREF 0.08 uV apart.
- Cause: not found. The warning names an npn13G2 unit's thermal node (t), and Sparse solved the same
  deck.
- Fix: the trim bench keeps Sparse. The whole-circuit transients keep KLU (benches/transient.inc).

## Trim bench: one operating point at 100 C took minutes
- Seen: the CI run of commit c80b006 on a clean clone. The trim bench's code table at ff took 7 minutes,
  the last run of the rows, and again under the planted fault trim_bits_swapped. In each, one code's
  sweep from the corner's 100 C to 27 C (code +1, and code +2 under the fault) spent over 3 minutes in
  dynamic gmin stepping at its first point, 100 C, where the other codes took 11 to 22 s.
- Cause: the first point of every sweep is solved from scratch at the corner's temperature, and at 100 C
  the ff devices' operating point is hard to find from there. Code +1 alone at 27 C converged in 13 s,
  with VREF 5 uV from the swept value.
- Fix: the bench solves the test point at 27 C directly. `signoff sim signoff/fouref.toml trim
  --corner ss,ff --samples 3` then took 81 and 91 s for the ss and ff tables, with every code within
  0.01 mV of the datasheet's table and each sample's VREF after the trim within 5 uV of the CI run's.

## op bench: meas avg read the rippled vraw high
- Seen: trials on the op deck at tt (extracted blocks, plain ngspice on signoff's deck, the clock stopped
  after ready). `meas avg` of vraw over 180 to 200, 200 to 220 and 220 to 240 us read 500.678,
  500.678 and 500.612 mV, and over 180 to 240 us 500.611 mV, which is not their mean. The trapezoidal
  means of the written record over the same windows were 500.611, 500.611 and 500.612 mV. On a 1 MHz
  square wave alone, `meas avg` over 180 to 200 us reported its window's end as 200.17 us and read 1%
  of the square's height high.
- Cause: not found inside ngspice. The error depends on where the window's ends fall among the time
  points that the ripple's edges set.
- Fix: the op bench takes each mean as the difference of ngspice's running integral (`integ`) at the
  window's ends, which matched the written record's trapezoidal mean, and its record runs 1 us past the
  window. The op test's fake doubles every signal within 0.5 us after the window, so a window that runs
  past its end fails.
