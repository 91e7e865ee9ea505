.subckt fouref_switches vdd vss
R1 vdd vss 1meg
.ends
