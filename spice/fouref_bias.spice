.subckt fouref_bias vdd vss
R1 vdd vss 1meg
.ends
