# Droop with the op-amp's offset forced

The droop bench drops the 10 ohm-fed rail by 100 mV for 20 us with 1 us edges at 175 us, after ready,
and prints the largest deviation of VREF from its value at the droop over the next 300 us. Here the
op-amp's inp-side input device has its threshold shifted by +1 mV or -1 mV, which stands for the offset
that can leave the core's taps near the dead band (design review finding 5).

The run is `make droop` on commit a11cff4, which calls

    signoff sim signoff/fouref.toml droop --corner C --schematic --samples 0 --at offset=O -j 1

for C in tt, ss and ff and O in 1m and -1m. It runs on the schematic, because the offset is forced on
the device by its instance name, which the extracted core renumbers.

| corner | offset | VREF at the droop (mV) | largest deviation (mV) | vraw at the end (mV) |
|---|---|---|---|---|
| tt | +1 mV | 492.04 | 0.43 | 490.55 |
| tt | -1 mV | 512.50 | 0.43 | 511.00 |
| ss | +1 mV | 492.85 | 0.21 | 491.83 |
| ss | -1 mV | 513.37 | 0.19 | 512.37 |
| ff | +1 mV | 493.36 | 3.24 | 491.41 |
| ff | -1 mV | 513.79 | 3.22 | 511.80 |

ready was high at the droop and the core was alive at the end in all six runs. The row droop (at most
5 mV, no forced offset, extracted core) gives 0.47 / 0.35 / 3.30 mV at tt / ss / ff in
`signoff sim signoff/fouref.toml droop reenable --corner tt,ss,ff --samples 0` on the same commit. At
ff the deviation is a dip during the droop and does not depend on the offset's sign.
