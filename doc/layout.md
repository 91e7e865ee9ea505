# Core layout (fouref_core)

The core is drawn by scripts/layout_core.py on the kit's PCells. The script reads every size and
unit count from scripts/gen_core.py, the mirror's devices and strings from spice/fouref_mirror.spice
and the op-amp's sizes from spice/fouref_opamp.spice, so a change of N_Q1, N_Q2, N_R0, N_R11, N_R12,
N_R3, TRIM_UNITS, N_DEG, N_RF or N_CF in gen_core.py reshapes the arrays on the next build. You
build it with `make layout`, which writes build/gds/fouref_core.gds (not committed). doc/layout.png
is rendered from it by scripts/layout_png.py.

![fouref_core](layout.png)

## Floorplan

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

## Trim

R3's three trim segments (4, 2 and 1 units of 11.4 um) stand in rppd_core with R3's own units, and
R3/N's (4, 2 and 1 units of 2.63 um) in rppd_mirror with R3/N's. Each segment is a string of its
own, interleaved over the row like the others, so its centroid is the row's centre too. A unit
whose neighbour has another length stands 0.5 um further off it, for the SalBlock rules (Sal.b,
Sal.d). The six switches (MSR2, MSR1 and MSR0 across R3's segments, MSF2, MSF1 and MSF0 across
R3/N's) and the inverters' NMOS stand at the right end of the mirror's NMOS row, after the
T-switch. The inverters' PMOS stand at the right end of the PMOS row. Every trim net reaches its
switches over the channel, as every other net does.

## Matching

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

## Ties

Every MOS row has a tie strip along its whole length above the gate straps and another below the
drain bars, joined at the row's left end. PMOS rows get n+ strips inside one n-well for the row,
NMOS rows kit ptap1 strips. The npn array has a ptap1 row below and above it and between every
four rows of units. No N+ diffusion lies more than about 15 um from a substrate tie (LU.b, 20 um).

## Results

The rows below come from the CI run of commit 6743f44 (`bash .ci/run` on a clean clone), whose
`signoff run signoff/fouref_core.toml` ended SIGNOFF PASS. The core's size is also printed by `make layout`.

| check | result |
|---|---|
| DRC (kit deck; density and antenna rules not run, as signoff notes) | passed, no violation |
| LVS | passed: 829 devices and 15 ports match spice/fouref_core.spice |
| planted fault (tests/faults/npn_dummy_untied.patch) | caught by LVS |
| extraction (capacitance only; wire resistance is not extracted) | 8475 fF of wiring capacitance |
| LU.b and wide-metal spacing (`make rules`, scripts/check_rules.py) | 0 violations |
| area | 672.8 x 398.7 um (268,214 um2) |

VREF of the extracted core (core_op, fouref_bias and fouref_switches as schematics) in the same run, at
trim code 000:

| row | tt | ss | ff |
|---|---|---|---|
| vref_core: VREF at the operating point | 501.11 mV | 502.47 mV | 501.85 mV |

The trim bench's code table (doc/datasheet.md, "Trim") gives VREF of the extracted core at every code
and corner, and the README's "Results" gives every row of that run.
