* settle.py check deck: an RC of known settling time after a supply ramp
* Hand-written. tests/test_settle.py runs it in a temporary folder and measures rc_settle.txt.
* Known answer: the supply ramps 0 to 1.2 V in 10 us, so it is within 0.5% from 9.95 us on;
* vin steps 0 to 0.5 V at 10 us (1 ns edge, about 0.5 ns of delay), and vref = 0.5*(1 - exp(-t'/tau))
* with tau = R*C = 10 us enters a band b for good at 10 us + tau*ln(1/b):
* settle = 0.05 us + 10 us*ln(100) = 46.10 us (1%), 0.05 us + 10 us*ln(50) = 39.17 us (2%).
vdd vdd 0 pwl(0 0 10u 1.2)
* a 10 us ramp, the short one of the start-up row
vin in 0 pwl(0 0 10u 0 10.001u 0.5)
* a 0.5 V step, the size of VREF, when the supply is final
r1 in vref 10k
* 10 k with 1 nF: tau = 10 us, a settling time well inside the 200 us row and many time steps long
c1 vref 0 1n
vrdy ready 0 pwl(0 0 30u 0 30.1u 1.2)
* ready crosses 0.6 V (half the supply) at 30.05 us: 20.1 us after t_sup, before vref settles
.control
set wr_singlescale
set wr_vecnames
* 0.1 us steps: 1% of tau, so linear interpolation between points errs far below 0.1%;
* 200 us: the final 50 us window starts 14 tau after the step, where vref is 4e-7 V from final
tran 0.1u 200u 0 0.1u
wrdata rc_settle.txt v(vref) v(vdd) v(ready)
.endc
.end
