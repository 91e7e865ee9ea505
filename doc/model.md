# Fouref model

rtl/fouref_model.sv is a real-number SystemVerilog model of Fouref for your chip-level simulations. It
gives VREF against temperature and supply from the core's own equations, the supply ripple that reaches
vref, and the start-up phases that the sequencer drives. It runs in Icarus Verilog (`iverilog -g2012`)
and in any simulator that takes `real` ports.

| port | direction | type | meaning |
|---|---|---|---|
| temp_c | in | real | die temperature (C) |
| vdd | in | real | supply (V) |
| pd, dis, por, fast | in | logic | the sequencer's controls (datasheet, "Start-up") |
| trim | in | logic [2:0] | the trim pins, trim[0] on trim0 (000 untrimmed, "Trim") |
| vref | out | real | VREF (V), updated every STEP (100 ns unless you override it) |

The defaults outside the start-up are the fit at tt, typed from the model bench's model_params.txt of
a run by hand on signoff's netlists of commit 6d77005 (extracted core); the CI run of commit 8069214
fits the same values. The start-up defaults (TAU_POR to REL_STEP) are the fit at tt from
`signoff sim signoff/fouref.toml model --corner tt,ss,ff -j 2 --out build/runs/model`, run on the
sources of commit cfcc5eb (extracted core, "Start-up fit" below). RT's default (2998.85 ohm) is the
fit at tt of `signoff sim signoff/fouref.toml model --corner tt --schematic -j 2` on the sources that
follow commit ff6921b. It comes from the resistor deck alone, so the extracted core would give the
same value. For another corner, override the
parameters with the values that the model bench wrote for it (model_params.txt in the bench's run
folder, one `NAME value` per line), for example with `defparam` lines, as scripts/model_bench.py and
scripts/model_records.py do.

## Equations

Each npn array follows

    VBE = NF(T) VT ln(I / IS(T)),   NF(T) = NF (1 + TNF (T - 27 C)),
    ln IS(T) = LNIS + XTI ln(T / T0) + EGK (1 / T0 - 1 / T),

so the card's temperature-dependent emission coefficient is carried, and ΔVBE is not VT ln 8. Every
rppd string scales with 1 + TCR1 ΔT + TCR2 ΔT². The core's nodes obey

    node a:     I8 + IBL = I1 + VBE1 / R1
    node b:     M9 I8 = I2 + VB / R2,   VB = VBE2(I2) + I2 R0
    op-amp:     KTAP (VBE1 - VB) = VOS

which the model solves by bisection at each new temperature. VREF is then

    VREF = (M10 / M9) (R3 / R1) [VBE1 R1 / R2 + (R1 / R0) ΔVBE] - (M10 / M9) (VOS / KTAP) (R3 / R0 + R3 / R2),

which is (R3/R1)·[VBE1 + (R1/R0)·ΔVBE] when the mirror ratios M9 and M10 are 1 and the op-amp's offset
VOS and the bias generator's bleed IBL into node a are zero. VOS, M9, M10 and IBL are each quadratic in
temperature.

Supply ripple reaches vref in three bands. Below the loop's bandwidth the loop rejects it to A_LOOP; above
F_LOOP the mirror gate no longer follows the rail and the ripple rises by A_MID; above F_ROLL the loop's
crossover and the filter roll it off; and above F_COUPLE the capacitive coupling A_COUPLE remains:

    H(s) = [A_LOOP + A_MID (s / wL) / (1 + s / wL)] / (1 + s / wR) + A_COUPLE (s / wC) / (1 + s / wC).

The model applies H to vdd - VDD0 while pd is low, so VDD0 must be the corner's supply for its DC value.
A_LOOP is then the line regulation (about 1.1 mV/V at tt).

The start-up follows the sequencer's phases:

| phase | vraw (the core) | vref |
|---|---|---|
| pd = 1 (reset, DIS) | falls to 0 with TAU_OFF | follows vraw through the output filter (F_FILTER) |
| BIAS | settles toward the final VREF with TAU_CORE | as above |
| POR | pulled up toward POR_LEVEL times the final VREF with TAU_POR | as above |
| FAST | settles toward the final VREF with TAU_CORE | pre-charged toward (1 + PRE_ERR) vraw with TAU_FAST |
| fall of fast | as above | steps by REL_STEP |
| READY | as above | follows vraw through the output filter |

In the circuit, por pulls the mirror's gate down through about 99 kohm, so vraw overshoots to POR_LEVEL
times its final value within a fraction of a microsecond and settles under the loop once por falls.
The pre-charge copies then drive vref into R3/4 with the time constant TAU_FAST, and their channel
charge steps vref by REL_STEP as fast falls. dis changes nothing in the model, because in the circuit
it only discharges the bias generator's start-up capacitor CS while pd still holds the core off, and
the model does not carry CS. Nothing forces vref to 0.

## Trim

The trim pins give the code v = trim0 + 2 trim1 - 4 trim2, from -4 to +3 in two's complement, and the
model sets R3 at 27 C to

    R3(v) = R3 + v RT,

where R3 is the string at code 000 and RT is one trim unit (0.3 rppd units, XRT0_1 in
spice/fouref_mirror.spice). RT scales with temperature as R3 does. Both terms of VREF are proportional
to R3, so

    VREF(v) = VREF(0) (1 + v RT / R3),

which is 0.656% a step at tt. At code 000 the model does not depend on RT. When the pins change, the
model solves the core again at its next step, and vref follows through TAU_CORE and the output filter
as it does after a temperature step. A pin at x or z is reported with `$error`, and the model keeps the
last known code (000 until the pins are first read).

The trim switches are left out of the model. In the circuit each closed switch of R3's segments leaves
its on-resistance across its segment (12 um in 1.2 um fingers, about 55 ohm at tt), and code 000 closes
two of them, so the circuit's steps differ from the model's by about that much (trim, code table, CI runs
of commits 6743f44 and c7f0c12). This is most of model.trim_err_mv ("Agreement over the trim range").

## Where the parameters come from

The command bench `model` (scripts/model_bench.py, with the fits in scripts/model_fit.py) makes every
parameter but TAU_OFF from simulations at the corner that it runs at, with signoff's model libraries
and netlist:

| parameters | block simulation |
|---|---|
| NF, TNF, LNIS, XTI, EGK of each array | Q1's 32 and Q2's 256 npn13G2 units, diode-connected, at 0.8, 1.0 and 1.25 times an ideal core's current NF VT ln 8 / R0, 0 to 100 C in 5 C steps |
| R0, R1, R2, R3, TCR1, TCR2, KTAP | one rppd instance of each geometry in the strings, whose units the bench counts in spice/fouref_bgcore.spice and spice/fouref_mirror.spice |
| RT | the same deck, XRT0_1's geometry. The bench fails when the trim segments of bits 0, 1 and 2 are not 1, 2 and 4 units of it |
| VOS, M9, M10, IBL | the op-amp, the mirror, the bias generator and the switches, with nodes a and b held where the model puts them and a servo on the op-amp's input that sets M8's current; run twice, each time about the model's latest operating point |
| F_FILTER | the same deck, a current into vraw and the transfer to vref |
| A_LOOP, A_MID, F_LOOP, F_ROLL, A_COUPLE, F_COUPLE | the whole circuit with the extracted core, .ac of the rail from 1 Hz to 10 MHz, fitted by least squares on the log of the gain |
| TAU_POR, POR_LEVEL, TAU_CORE, TAU_FAST, PRE_ERR, REL_STEP | the whole circuit with the extracted core as it starts, in the bench's own transient ("Start-up fit") |
| TAU_OFF | typed (2 us), because the start-up record holds no power-down |

The bench then sweeps the whole circuit with the extracted core from 0 to 100 C, runs the model at the
same temperatures, and prints the largest difference as model.err_mv. The same comparison at trim codes
-4 (trim2 high) and +3 (trim0 and trim1 high) gives model.trim_err_mv. It fails when a simulation fails,
when the core is not alive at every temperature, or when the model's currents leave the range that the
arrays were simulated over.

## Start-up fit

The bench's start-up deck ramps the rail from 0 V in 10 us through 10 ohm, starts with CS charged, and
drives pd, dis, por and fast through the kit's buffers at the times that rtl/fouref_seq.sv gives them
with a 1 MHz clock and en raised as the rail passes 1.0 V. It records vref and vraw to 100 us after the
release, with the default load on vref (cload 0). The fits then take, each over its own window:

| parameter | window | fit |
|---|---|---|
| POR_LEVEL, TAU_POR | por high | vraw as a first-order lag toward POR_LEVEL times the final VREF |
| TAU_CORE | por's fall to the release | vraw as a first-order lag toward the final VREF |
| TAU_FAST | fast high | vref as a first-order lag of a fitted multiple of the recorded vraw |
| PRE_ERR | end of fast | that lag's landing 0.2 us before the release, against the final VREF |
| REL_STEP | the release | vref 1 to 2 us after fast falls, less vref 0.2 us before |

The final VREF is vraw's mean over the record's last 10 us. PRE_ERR is taken against it and not
against vraw under the pre-charge, because at ff vraw sits 1.2 mV below its final value while fast is
high. The fit fails when a control does not switch exactly once in the expected order, when the record
ends within 12 us of the release, or when no time constant between one step of its grid and ten times
its window fits.

These are the fitted values of the run that gave the defaults (extracted core):

| parameter | tt | ss | ff |
|---|---|---|---|
| POR_LEVEL (model.por_level) | 1.6955 | 1.4947 | 1.8569 |
| TAU_POR (us, model.tau_por_us) | 0.387 | 0.289 | 0.340 |
| TAU_CORE (us, model.tau_core_us) | 1.903 | 1.737 | 1.785 |
| TAU_FAST (us, model.tau_fast_us) | 2.643 | 3.596 | 1.822 |
| PRE_ERR (%, model.pre_err_pct) | -0.483 | -0.370 | -0.592 |
| REL_STEP (mV, model.release_mv) | 2.834 | 2.631 | 3.593 |
| rms error of the pre-charge's fit (mV, model.fast_fit_mv) | 2.48 | 1.11 | 4.37 |
| final VREF of the record (mV) | 500.83 | 502.12 | 502.36 |

So the model lands at final (1 + PRE_ERR) + REL_STEP, 0.08% above the final VREF at tt, 0.15% at ss and
0.12% at ff, inside the 1% band that ready promises.

The core's settling after por is not first-order in the circuit. In the same records (startup.dat in
each corner's run folder) vraw undershoots to 377 mV at tt, 450 mV at ss and 308 mV at ff, and stays
within 1% of final only 19 to 24 us after por falls. TAU_CORE's fit leaves 15 to 50 mV rms, and the
model's vref enters the 1% band earlier in FAST than the circuit's does. The circuit's vref is in the
band for good 18 to 26 us after fast rises, which leaves more than 50 us of the 80 us that FAST lasts
at 1.2 MHz. TAU_FAST
and REL_STEP hold for cload 0. A larger load on vref slows the pre-charge and shrinks the step, so use
the startup bench with its cload for a loaded vref.

## Agreement with the extracted core

These figures come from the same run of the model bench (extracted core), at each corner.

| figure | tt | ss | ff |
|---|---|---|---|
| model.err_mv, largest difference of VREF over 0 to 100 C (at most 1 mV) | 0.103 | 0.095 | 0.359 |
| largest VBE residual of the array fits (uV) | 57.1 | 62.7 | 51.5 |
| op-amp offset VOS at 27 C (uV) | 124.8 | 240.6 | -76.8 |
| mirror ratio M10 at 27 C | 1.00048 | 1.00076 | 1.00053 |
| bleed IBL at 27 C (nA) | 10.11 | 8.69 | 11.70 |
| output filter corner (Hz) | 120.7 | 81.9 | 378.4 |
| largest error of the rejection fit (dB) | 5.77 | 6.48 | 1.88 |
| least rejection, model against the extracted core (dB) | 45.04 / 41.95 | 47.39 / 44.29 | 39.08 / 38.45 |

The largest difference at ff lies at 100 C, where the extracted core's VREF bends down. The model
does not carry that bend. The rejection fit misses a notch and a peak near the loop's crossover, so the
model's least rejection is 1 to 3 dB better than the circuit's.
Use the psrr bench, not the model, for the worst-case rejection.

The planted fault tests/faults/r0_one_unit_short.patch (R0 of 10 units for 11) moves the model's VREF at
25 C from 500.83 to 524.91 mV and the extracted core's from 500.77 to 524.84 mV (model bench at tt, run
by hand with signoff sim on a patched copy of commit 8069214). The model follows it because it counts R0's
units in the netlist. The row vref catches it on the op bench.

## Agreement over the trim range

The bench sweeps the whole circuit at codes -4 and +3 at 0, 25, 50, 75 and 100 C only, not on the 5 C
grid of model.err_mv, to keep the cost of a run that CI makes at three corners low. The two sweeps and
the model's runs add about 16 s to the 80 s of a run at tt on the schematic. The model runs at the same
codes with the bench's own fit, and model.trim_err_mv is the largest difference over both codes and the
five temperatures.

These figures come from the CI run of commit c7f0c12 (`bash .ci/run` on a clean clone, bench model,
the three blocks extracted), which judges model.trim_err_mv in the row model_trim (at most 1 mV, every corner).

| figure (model against extracted core) | tt | ss | ff |
|---|---|---|---|
| RT at 27 C (ohm) | 2998.9 | 3291.7 | 2706.0 |
| RT / R3 | 0.6555% | 0.6546% | 0.6567% |
| model.err_mv, code 000, 0 to 100 C in 5 C steps | 0.120 | 0.086 | 0.433 |
| largest difference at code -4 (mV) | 0.091 at 0 C | 0.162 at 100 C | 0.240 at 100 C |
| largest difference at code +3 (mV) | 0.330 at 100 C | 0.293 at 75 C | 0.644 at 100 C |
| model.trim_err_mv | 0.330 | 0.293 | 0.644 |

On the schematic with the first cut's 4 um switches (about 170 ohm each, sources after commit ff6921b)
the same comparison gave 0.639, 0.609 and 0.974 mV at code +3. At ss that schematic run stopped in the
bench's start-up transient ("timestep too small" at 22 us in Q1); the extracted core's run did not. Use
the trim bench, not the model, for the trimmed VREF.

## Long records

`make model-records` runs the model bench at tt, ss and ff, then scripts/model_records.py with each
corner's fit. It records VREF from 0 to 100 C at 1 C steps, VREF at 27 C for every trim code
(trim.csv and the figures code_m4_mv to code_p3_mv), the rejection of a 1 mV sine on vdd at every
decade from 1 Hz to 10 MHz, and the start-up through rtl/fouref_seq.sv with the clock at 0.8 and
1.2 MHz, into build/runs/records_CORNER/.

These are the records of scripts/model_records.py run on commit cfcc5eb with each corner's
model_params.txt from the model bench run above, as the second half of `make model-records` does
(`python3 scripts/model_records.py --params build/runs/model/spec/model/CORNER/model_params.txt --out
build/runs/records_CORNER`, model):

| record | tt | ss | ff |
|---|---|---|---|
| VREF over 0 to 100 C at 1 C steps (mV) | 500.606 to 500.839 | 502.079 to 502.179 | 501.319 to 502.582 |
| box TC over the same (ppm/C) | 4.65 | 2.00 | 25.15 |
| rejection at 1, 10, 100 Hz (dB) | 58.9, 58.6, 51.8 | 55.5, 55.4, 52.3 | 46.7, 46.7, 46.6 |
| rejection at 1, 10, 100 kHz (dB) | 48.1, 47.8, 45.1 | 50.6, 50.3, 47.4 | 46.3, 40.4, 41.7 |
| rejection at 1, 10 MHz (dB) | 49.9, 51.6 | 52.5, 54.9 | 48.7, 49.0 |
| start-up, 0.8 MHz clock: VREF within 1% / ready, after en (us) | 63.0 / 178.0 | 74.5 / 178.0 | 67.5 / 178.0 |
| start-up, 1.2 MHz clock: VREF within 1% / ready, after en (us) | 44.0 / 118.5 | 55.5 / 118.5 | 48.5 / 118.5 |

That run had no trim record. With the model's defaults, scripts/model_records.py without --params on
the sources that follow commit ff6921b gives VREF at 27 C from 487.704 mV at code -4 to 510.697 mV at
code +3, 3.285 mV a step, with 500.843 mV at code 000 (model).

The box TC from the model's 1 C steps carries the model's error against the extracted core
(model.err_mv above), so use the tc bench for the TC.

The start-up records follow each corner's fitted start-up. Because the model does not carry the core's
undershoot after por, its VREF enters the 1% band earlier than the circuit's ("Start-up fit"), so use
the startup bench for the start-up time. What the model does give is the level at the release, which
the sequencer's testbench judges ready against. With the model's defaults, `python3 scripts/seq_bench.py`
ends with failures = 0 over 54 scenarios and 61 windows of ready, including starts with the clock at
0.8 and 1.2 MHz at each of its three conditions, and VREF stays within 0.487% of final while ready is
high (model).
