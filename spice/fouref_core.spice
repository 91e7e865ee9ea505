.subckt fouref_core vdd vss
R1 vdd vss 1meg
.ends
