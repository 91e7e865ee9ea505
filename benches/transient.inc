* transient.inc: solver settings of the whole-circuit transients

* integrate with trap, shunt every node, lower the pivot threshold and solve with KLU
* - trap: with the configuration's gear, the start-up at ff with the 1 ms ramp stopped with "timestep too
*   small" in a Q2 unit as pd fell; rshunt alone and itl4 = 100 did not help (doc/failures.md). Damped
*   with xmu = 0.3 here, for every bench, it stopped there again in a trial; reenable.sp and coldstart.sp
*   damp it themselves.
* - rshunt = 1e15 ohm moves VREF by less than 1 uV; pivtol is lowered for the extracted core's floating
*   poly bodies, as in fixture.inc.
* - KLU solves the extracted core's matrix 1.5 times faster than Sparse 1.3 (op at tt: 7.7 against
*   11.4 min, the same VREF to 1 uV).
.option rshunt=1e15 pivtol=1e-18 klu method=trap
