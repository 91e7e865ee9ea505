# Layout

The whole reference is drawn from the kit's PCells by four scripts: scripts/layout_core.py (the core),
scripts/layout_bias.py (the PTAT bias generator), scripts/layout_switches.py (the power-down, POR and
start-up switches) and scripts/layout_top.py (the top cell fouref, which places the three and wires
them). The block scripts use the core script's primitives and its channel, and read every size from
the blocks' netlists. `make layout` writes build/gds/fouref_core.gds, fouref_bias.gds,
fouref_switches.gds and fouref.gds, and the abstract build/lef/fouref.lef (scripts/write_lef.py).
None of them is committed. doc/layout.png is rendered from build/gds/fouref.gds by
scripts/layout_png.py.

![fouref](layout.png)

## Top cell (fouref)

The top cell is the core's outline, 657.6 x 400.1 um (0.2631 mm2). The core leaves room above the
left end of its mirror row, beside Rf, and the switches (115.7 x 93.5 um) and the bias generator
(117.5 x 140.3 um) stand there, one above the other, with their ports on their left edges. A bus of
Metal5 columns, one a net at 1 um pitch, runs in a 16 um gap between Rf and the mirror row. Each port
reaches its column on Metal4. The columns of vss, vdd, pbias, a (the bleed), gate, x1, d1 and b run
down into the core's channel and land on the core's own track of the net. The columns of pd, dis, por
and ibias run up to the top edge. One more column joins the core's oa to its gate, which closes the
loop as spice/fouref.spice does.

Two TopMetal2 straps, 2 um wide, run over the channel, each above its own net's track and tied to it
every 100 um or so by a stack of vias: vss across the whole width, vdd over the left 60%. Each strap is
its port's pin.

| port | edge | layer |
|---|---|---|
| vdd, vss | left (the straps) | TopMetal2 |
| fast, trim0, trim1, trim2 | left, on the core's tracks run out to the edge | Metal4 |
| pd, dis, por, ibias | top | Metal5 |
| vref | right, away from vdd's pin, on the core's track run out to the edge | Metal4 |

The abstract (build/lef/fouref.lef, CLASS BLOCK) gives each port's pin shape and, on every metal from
Metal1 to TopMetal2, an obstruction over the layer's extent less the pin shapes. signoff's lef check
judges it against the layout in signoff/fouref_top.toml.

The area is 1.9% below the core's 672.8 x 398.7 um (0.2682 mm2, commit 0f321b7) before the bias
generator and switches were drawn: the capacitors moved right and the resistor matrix under Rf was
abutted, which made room for the two blocks and the bus's gap inside the old outline. Against the
core of 559 x 375 um (0.21 mm2) drawn before the trim network, the whole reference is 25% larger: the
core grew to 0.268 mm2 when the trim network was drawn into it, and no smaller layout of the trim was
tried.

### Results

The rows below come from the CI run of commit c7f0c12 (`bash .ci/run` on a clean clone), whose
`signoff run signoff/fouref_top.toml` ended SIGNOFF PASS. The top cell is extracted flat, so its
wiring capacitance holds the three blocks' own wiring and the bus and straps between them.

| check | result |
|---|---|
| DRC (kit deck; density and antenna rules not run, as signoff notes) | passed, no violation |
| LVS | passed: 923 devices and 11 ports match spice/fouref.spice |
| extraction (capacitance only; wire resistance is not extracted) | 9697 fF of wiring capacitance, against 9435 fF in the three blocks alone |
| LEF (signoff's lef check on build/lef/fouref.lef) | passed: 11 pins, 657.59 by 400.06 um, every piece of metal under a pin or an obstruction |
| LU.b and wide-metal spacing (`make rules`, scripts/check_rules.py) | 0 violations |
| area | 657.6 x 400.1 um (263,075 um2) |

| row | tt | ss | ff |
|---|---|---|---|
| vref_top: VREF at the operating point of the extracted top (top_op) | 501.11 mV | 502.47 mV | 501.85 mV |
| startup_top: VREF within 1% after a 10 us ramp, 1 MHz (startup) | 61.5 us | 64.2 us | 60.0 us |

The same run's whole-circuit benches, with the three blocks extracted alone, read 61.5, 64.6 and
59.9 us for the same start-up, so the top's wiring moves it by at most 0.4 us. vref_top equals VREF
of the blocks extracted alone (idd bench, 501.11, 502.47 and 501.85 mV), because only capacitance is
extracted.

## Core layout (fouref_core)

The core is drawn by scripts/layout_core.py on the kit's PCells. The script reads every size and
unit count from scripts/gen_core.py, the mirror's devices and strings from spice/fouref_mirror.spice
and the op-amp's sizes from spice/fouref_opamp.spice, so a change of N_Q1, N_Q2, N_R0, N_R11, N_R12,
N_R3, TRIM_UNITS, N_DEG, N_RF or N_CF in gen_core.py reshapes the arrays on the next build. `make layout`
writes build/gds/fouref_core.gds.

### Floorplan

The blocks stand in two rows on either side of one routing channel. Every net that leaves a block
runs on a vertical stub to its own horizontal Metal4 track in the channel: on Metal3 from the row
below, on Metal5 from the row above. Inside a block the wiring uses Metal1 and Metal2 only.
The script stops with a message if two stubs come closer than a via pad and a space (stubs of one
net may coincide).

| column | contents, from the channel outwards | row |
|---|---|---|
| rppd_core, opamp_nmos, opamp_pmos | R0, R11, R12, R21, R22, R3 and R3's trim segments in one interdigitated row of rppd units with two dummies at each end; behind it M3, M4 and M6; behind them MT and M7 | below |
| opamp_pair, rppd_mirror | the input pair as an ABBA quad in its own n-well on tail; behind it the degeneration strings, R3/N with its trim segments and the nulling resistor | below |
| rf | Rf, N_RF rhigh units and a dummy at each end | above |
| mirror, caps | MC1 M8 M10 M9 MC2 with the supply, source and gate switches, the fast inverter, the T-switch, the trim switches and the trim bits' inverters; behind them Cf, C11, C21, CA, the Miller capacitor and its twin Cd | above |
| npn_array | Q1 and Q2 in a common-centroid grid with a ring of dummies | above |

A block behind another is stepped aside in 0.7 um steps until its stubs clear the nearer block's
pins and its own Metal3. No stub may cross a capacitor, so the capacitors stand last in their
column.

The channel's order keeps vref at the far edge from vdd, and puts a quiet net between the op-amp's
inputs, nodes a and b and the mirror's gate. The static trim lines (trim0 to trim2, trim0b, trim1b)
and R3/N's trim nodes (fta, ftb, ftc) run below vdd at the channel's edge. R3's trim nodes (r3a,
r3b, r3c) run between vss and node a, away from fast, fastb and gate.

### Trim

R3's three trim segments (4, 2 and 1 units of 11.4 um) stand in rppd_core with R3's own units, and
R3/N's (4, 2 and 1 units of 2.63 um) in rppd_mirror with R3/N's. Each segment is a string of its
own, interleaved over the row like the others, so its centroid is the row's centre too. A unit
whose neighbour has another length stands 0.5 um further off it, for the SalBlock rules (Sal.b,
Sal.d). The six switches (MSR2, MSR1 and MSR0 across R3's segments, MSF2, MSF1 and MSF0 across
R3/N's) and the inverters' NMOS stand at the right end of the mirror's NMOS row, after the
T-switch. The inverters' PMOS stand at the right end of the PMOS row. Every trim net reaches its
switches over the channel, as every other net does.

### Matching

- npn array: the N_Q1 units nearest the grid's centre are Q1, the rest Q2 (32 in the middle of
  288 today). A ring of dummies surrounds the grid. Every dummy has its collector, base and emitter
  on vss, so LVS drops it as a shorted device.
- Resistor matrices: unit i of a string of n units sits at (i + 0.5)/n of the row, so every
  string's centroid is the row's centre. Adding a string keeps the order of the others' units.
  Consecutive units of a string are joined alternately over Metal2 tracks above and below the row.
  Series units are merged by LVS, so the string matches the schematic's chain of units.
- Input pair: each of M1 and M2 is drawn as two halves of three fingers, in the order
  M1 M2 M2 M1. LVS merges the halves.
- Mirror: M8, M9, M10 and the four pre-charge copies stand in one row, MC1 MC2 M8 M10 M9 MC3 MC4.
  Each device has its own n-well on its own switch node (w8, w10, w9 and s1 to s4), 3 um from the
  next, so that the copies and M10 see the same body bias.

### Ties

Every MOS row has a tie strip along its whole length above the gate straps and another below the
drain bars, joined at the row's left end. PMOS rows get n+ strips inside one n-well for the row,
NMOS rows kit ptap1 strips. The npn array has a ptap1 row below and above it and between every
four rows of units. No N+ diffusion lies more than about 15 um from a substrate tie (LU.b, 20 um).

### Results

The rows below come from the CI run of commit c7f0c12 (`bash .ci/run` on a clean clone), whose
`signoff run signoff/fouref_core.toml` ended SIGNOFF PASS. The core's size is also printed by `make layout`.

| check | result |
|---|---|
| DRC (kit deck; density and antenna rules not run, as signoff notes) | passed, no violation |
| LVS | passed: 829 devices and 15 ports match spice/fouref_core.spice |
| planted fault (tests/faults/npn_dummy_untied.patch) | caught by LVS |
| extraction (capacitance only; wire resistance is not extracted) | 8438 fF of wiring capacitance |
| LU.b and wide-metal spacing (`make rules`, scripts/check_rules.py) | 0 violations |
| area | 657.6 x 400.1 um (263,075 um2), the top cell's outline, with room left above the mirror row for the bias generator and the switches |

VREF of the extracted core (core_op, fouref_bias and fouref_switches as schematics in
signoff/fouref_core.toml) in the same run, at trim code 000:

| row | tt | ss | ff |
|---|---|---|---|
| vref_core: VREF at the operating point | 501.11 mV | 502.47 mV | 501.85 mV |

The trim bench's code table (doc/datasheet.md, "Trim") gives VREF of the extracted core at every code
and corner, and the README's "Results" gives every row of that run.

## Switches layout (fouref_switches)

The power-down, POR and start-up switches are drawn by scripts/layout_switches.py with the core
script's primitives, around a channel of their own. Every size comes from spice/fouref_switches.spice.
`make layout` writes build/gds/fouref_switches.gds.

| column | contents, from the channel outwards | row |
|---|---|---|
| switches_msu1, switches_msupa, switches_msupb | MSU1 alone in an NMOS row, then MSUPA and MSUPB, each in a PMOS row of its own | below |
| switches_nmos, switches_rppd, switches_pmos | MIN, S2A, S2B, MP, MJ, MSU2 and MSU3 in one NMOS row; RP and RU interleaved in one rppd row with two dummies at each end; MIP and S1 in a PMOS row | above |
| switches_csx | CSX, on sx and vss | above |

The eight ports (gate, x1, d1, b, pd, por, vdd, vss) are labelled Metal4 pads at the cell's left
edge, each on its own track, and nothing of the block stands further left.

RP and RU stand at the matrix's own pitch of 1.4 um, not abutting as in the core's matrices. Each
string's bottom end steps aside by half a pitch on Metal3, and with 0.5 um units an abutting pitch
would bring that step within a pad and a space of the next stub. RU is joined from su towards gate,
so that the two strings leave gate at opposite ends of the row.

lc.mos bridges the gates of S2A, S2B, MSUPA and MSUPB to their straps, because the kit draws a device
under 0.3 um wide as a dog-bone whose gate stops short of the strap, and pads their short drain strips'
vias (M1.d, V1.c1, M2.c1). The bias generator's MS3 to MS7 get the same.

### Results

The figures below come from the CI run of commit c7f0c12, whose `signoff run
signoff/fouref_switches.toml` ended SIGNOFF PASS.

| check | result |
|---|---|
| DRC (kit deck; density and antenna rules not run) | passed, no violation |
| LVS | passed: 33 devices and 8 ports match spice/fouref_switches.spice |
| extraction (capacitance only) | 279.8 fF of wiring capacitance |
| LU.b and wide-metal spacing (scripts/check_rules.py) | 0 violations |
| area | 115.7 x 93.5 um (10,811 um2) |

The row por_pull (benches/switches_op.sp) holds gate at 0.45 V through 1 kohm with por high and pd
low, and b at 0.43 V, so that the restart sensor stays off. It must reach 3.9 uA, 1.5 times the
largest pull-up of the op-amp's second stage (M7, 2.6 uA at ff, 100 C).

| row | tt | ss | ff |
|---|---|---|---|
| por_pull: current out of gate at 0.45 V (extracted) | 4.52 uA | 4.13 uA | 4.95 uA |

## Bias generator layout (fouref_bias)

The PTAT bias generator is drawn by scripts/layout_bias.py with the core script's primitives. Every size
and unit count comes from spice/fouref_bias.spice. `make layout` writes build/gds/fouref_bias.gds. The cell measures
117.5 x 140.3 um and fits the room above the core's mirror row.

### Floorplan

All blocks but the switch rows stand below one channel of 16 Metal4 tracks. The seven ports are
labelled on Metal4 pads at the cell's left edge, one track each.

| column | contents, from the channel outwards | row |
|---|---|---|
| bias_rb | RB's sixteen units and RS in one rppd row, a dummy at each end | below |
| bias_startup | MS3 to MS7 turned upright side by side in one n-well, every other one upside down | below |
| bias_loop, bias_mirror, bias_cs | the loop's NMOS grid; behind it the PMOS grid; behind that CS | below |
| bias_switch_n, bias_switch_p | the inverter and the switches, NMOS in one row and PMOS in another | above |

The series nodes of the bleed (l1 to l4, l6 to l9), of the start-up chain (st1 to st4) and of the
switch stacks (m2, m6, m10, m11) are wired inside their blocks on Metal2, which keeps them off the
channel. Only l5 crosses the PMOS grid through the channel.

### Matching

- Loop NMOS: MB1 stands in the middle of a 3 x 3 grid with MB2's eight units around it. There is no
  room for dummies at the row ends within the 120 um width.
- PMOS grid: five rows of three in one n-well. The bleed's ten units fill the outer columns in order
  (ML1 to ML5 on the left, ML6 to ML10 on the right). The middle column holds, from the channel, a
  dummy with every terminal on vdd, MO1, MB3, MB4 and MO2, so that the centroid of MO1 and MO2 lies
  between MB3 and MB4. The rows are mirrored left for right against the loop grid so that their stubs
  clear its pins.
- RB and RS: RS's single unit of 100 um stands in the middle of RB's sixteen units of 98 um. The units
  stand apart, 0.42 um between their SalBlocks, because the string ends that leave at the bottom step
  aside by half a pitch on Metal3.

### Results

The rows below come from the CI run of commit c7f0c12, whose `signoff run signoff/fouref_bias.toml`
ended SIGNOFF PASS.

| check | result |
|---|---|
| DRC (kit deck; density and antenna rules not run) | passed, no violation |
| LVS | passed: 61 devices and 7 ports match spice/fouref_bias.spice |
| planted fault (tests/faults/bias_via_missing.patch) | caught by LVS |
| extraction (capacitance only) | 717 fF of wiring capacitance |
| LU.b and wide-metal spacing (scripts/check_rules.py) | 0 violations |
| area | 117.5 x 140.3 um (16,481 um2) |

ibias of the extracted generator (benches/bias_op.sp, operating point, pd and dis held low through
1 kohm, rail through 10 ohm, bleed into 0.5 V through 10 kohm, pbias loaded like the op-amp's copies):

| row | tt | ss | ff |
|---|---|---|---|
| ibias_block: ibias into an NMOS diode | 202.53 nA | 158.50 nA | 285.01 nA |

Because only capacitance is extracted, these operating-point figures equal the schematic's. The
wiring's capacitance does show in the start-up: in the same CI run the row bias_startup (bias_start
in signoff/fouref.toml, extracted fouref_bias) reads 5.3, 16.3 and 7.4 us at tt, ss and ff, against
2.4 us at ss on the schematic, because about 125 fF on pbias lands the kick higher (doc/design_review.rst,
finding 37).
