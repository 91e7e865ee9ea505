# start_nopor_clean, attempt 2: a follower that lifts x1

A follower (gate sx, source x1, fed from vdd through a device gated by pdn) took the place of the pull
on `gate` through RU.

- It removed the collapses at tt, ss, ff, ss_bcs and ff_wcs (coldstart, schematic), and with a
  0.15u x 40u feed the start-up at ff with the 1 ms ramp, the re-enable at tt, ss and ff and 95
  coldstart runs finished (extracted).
- The linear benches' operating point at ss, 1.32 V, 100 C no longer converged in CI on commit 431df64
  (NaN in the first Newton iteration, then gmin and source stepping and the transient operating point
  failed, for 11 minutes). In op-only copies of the 19 linear-bench points, two failed and one settled
  in a false state with KLU.
- With feed and follower swapped it converged, but VREF rose by 1.4 mV from the follower's leakage. A
  third form, fed through a minimum PMOS gated by pd, left three of the 19 points without an operating
  point.

The follower was taken back (doc/failures.md, same section).
