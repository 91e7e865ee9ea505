# start_nopor_clean, attempt 3: a slower sensor

Scratch copies of fouref_switches, coldstart at tt / ss / ff, schematic, collapses and the time to lock:

| change | collapses | lock (us) |
|---|---|---|
| as drawn | 2 / 3 / 1 | 31 / 40 / 27 |
| cap_cmim on sx, 20 um square | 1 / 1 / 0 | |
| cap_cmim on sx, 25 um | 0 / 2 / 0 | 35 / 84 / 28 |
| cap_cmim on sx, 30 um | 0 / 1 / 0 | 58 / 98 / 24 |
| cap_cmim on sx, 40 um | 0 / 0 / 0 | 76 / 108 / 29 |
| 4 rhigh units and 0.9 pF into MSU2's gate | 0 / 2 / 0 | 38 / 72 / 22 |

The 40 um capacitor was then built on a branch of commit 8069214: `signoff sim signoff/fouref.toml
coldstart --corner tt,ss,ff` (extracted core, 30 mismatch samples at each corner and the three corners)
gave no dip below 450 mV in all 93 runs, with lock times of 29 to 110 us. But `signoff sim op --corner
tt` gave VREF 497.88 mV at vraw and 194 mV at the pin. The core collapses as POR releases (vraw 0.83 V
at 35 us, 7 mV at 45 us), and the slowed sensor fired only at about 75 us, after the pre-charge had
started. The fast sensor as drawn catches that collapse. The capacitor was taken back.

Both collapses come from the op-amp's slow recovery once `gate` has been forced low and x1 dragged below
vss, so the fix left lies in the op-amp, inside the drawn core. As drawn, coldstart gives 3 / 4 / 2
dips at tt / ss / ff (extracted core, CI run of commit 4aee1b0).
