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
