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
| vref | out | real | VREF (V), updated every STEP (100 ns unless you override it) |

The defaults are the fit at tt, typed from the model bench's model_params.txt of a run by hand on
signoff's netlists of commit 6d77005 (extracted core); the CI run of commit 8069214 fits the same values.
For another corner, override the parameters with the values that the model bench wrote for it
(model_params.txt in the bench's run folder, one `NAME value` per line), for example with `defparam`
lines, as scripts/model_bench.py and scripts/model_records.py do.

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

| phase | vraw (the core) | vref |
|---|---|---|
| pd = 1 | falls to 0 with TAU_OFF | follows vraw through the output filter (F_FILTER) |
| dis = 1 | as above | discharged with TAU_DIS |
| pd = 0 (BIAS, POR) | settles to VREF with TAU_CORE | follows vraw through the output filter |
| fast = 1 | as above | pre-charged to vraw (1 + PRE_ERR) with TAU_FAST |
| ready | as above | follows vraw through the output filter |

## Where the parameters come from

The command bench `model` (scripts/model_bench.py, with the fits in scripts/model_fit.py) makes every
parameter but the start-up constants from block simulations at the corner that it runs at, with
signoff's model libraries and netlist:

| parameters | block simulation |
|---|---|
| NF, TNF, LNIS, XTI, EGK of each array | Q1's 32 and Q2's 256 npn13G2 units, diode-connected, at 0.8, 1.0 and 1.25 times an ideal core's current NF VT ln 8 / R0, 0 to 100 C in 5 C steps |
| R0, R1, R2, R3, TCR1, TCR2, KTAP | one rppd instance of each geometry in the strings, whose units the bench counts in spice/fouref_bgcore.spice and spice/fouref_mirror.spice |
| VOS, M9, M10, IBL | the op-amp, the mirror, the bias generator and the switches, with nodes a and b held where the model puts them and a servo on the op-amp's input that sets M8's current; run twice, each time about the model's latest operating point |
| F_FILTER | the same deck, a current into vraw and the transfer to vref |
| A_LOOP, A_MID, F_LOOP, F_ROLL, A_COUPLE, F_COUPLE | the whole circuit with the extracted core, .ac of the rail from 1 Hz to 10 MHz, fitted by least squares on the log of the gain |
| TAU_CORE, TAU_OFF, TAU_DIS, TAU_FAST, PRE_ERR | typed from the startup bench's records (rtl/fouref_model.sv names them) |

The bench then sweeps the whole circuit with the extracted core from 0 to 100 C, runs the model at the
same temperatures, and prints the largest difference as model.err_mv. It fails when a simulation fails,
when the core is not alive at every temperature, or when the model's currents leave the range that the
arrays were simulated over.

## Agreement with the extracted core

These figures come from the model bench of the CI run of commit 8069214, at each corner.

| figure | tt | ss | ff |
|---|---|---|---|
| model.err_mv, largest difference of VREF over 0 to 100 C (at most 1 mV) | 0.135 | 0.094 | 0.435 |
| largest VBE residual of the array fits (uV) | 57.1 | 62.7 | 51.5 |
| op-amp offset VOS at 27 C (uV) | 124.9 | 240.8 | -76.7 |
| mirror ratio M10 at 27 C | 1.00048 | 1.00076 | 1.00044 |
| bleed IBL at 27 C (nA) | 10.11 | 8.69 | 11.70 |
| output filter corner (Hz) | 119.6 | 81.7 | 292.4 |
| largest error of the rejection fit (dB) | 6.44 | 8.06 | 3.34 |
| least rejection, model against the extracted core (dB) | 46.55 / 43.87 | 49.27 / 46.48 | 42.73 / 40.57 |

The largest difference at ff lies at 95 to 100 C, where the extracted core's VREF bends down by about
0.4 mV. The model does not carry that bend. The rejection fit misses a notch and a peak near the loop's
crossover (30 and 80 kHz at tt), so the model's least rejection is 2 to 3 dB better than the circuit's.
Use the psrr bench, not the model, for the worst-case rejection.

The planted fault tests/faults/r0_one_unit_short.patch (R0 of 10 units for 11) moves the model's VREF at
25 C from 500.83 to 524.91 mV and the extracted core's from 500.77 to 524.84 mV (model bench at tt, run
by hand with signoff sim on a patched copy of commit 8069214). The model follows it because it counts R0's
units in the netlist. The row vref catches it on the op bench.

## Long records

`make model-records` runs the model bench at tt, ss and ff, then scripts/model_records.py with each
corner's fit. It records VREF from 0 to 100 C at 1 C steps, the rejection of a 1 mV sine on vdd at every
decade from 1 Hz to 10 MHz, and the start-up through rtl/fouref_seq.sv with the clock at 0.8 and
1.2 MHz, into build/runs/records_CORNER/.

These are the records of one run of `make model-records` on commit 4631139, each corner with its own fit
(model):

| record | tt | ss | ff |
|---|---|---|---|
| VREF over 0 to 100 C at 1 C steps (mV) | 500.465 to 500.834 | 502.032 to 502.178 | 501.238 to 502.091 |
| box TC over the same (ppm/C) | 7.37 | 2.92 | 17.00 |
| rejection at 1, 10, 100 Hz (dB) | 59.2, 59.0, 53.0 | 55.5, 55.5, 53.6 | 47.8, 47.8, 47.8 |
| rejection at 1, 10, 100 kHz (dB) | 49.3, 49.1, 46.9 | 52.0, 51.8, 49.5 | 47.4, 43.2, 43.5 |
| rejection at 1, 10 MHz (dB) | 50.7, 54.0 | 53.4, 58.2 | 50.0, 50.8 |
| start-up, 0.8 MHz clock: VREF within 1% / ready, after en (us) | 52.5 / 98.0 | 52.5 / 98.0 | 53.0 / 98.0 |
| start-up, 1.2 MHz clock: VREF within 1% / ready, after en (us) | 41.5 / 65.5 | 41.5 / 65.5 | 42.5 / 65.5 |

The box TC from the model's 1 C steps differs from the tc bench's 5 C steps on the extracted core
(8.76 / 3.75 / 16.04 ppm/C) by the model's error, at most 0.44 mV.

The start-up constants are typed, not fitted, so the start-up records show the sequence's timing and
not the circuit's. Use the startup bench for the start-up time.
