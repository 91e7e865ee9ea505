* fouref: analog top (hand-written)
.include fouref_core.spice
.include fouref_bias.spice
.include fouref_switches.spice

* open the loop between oa and gate for the stability bench's probe
.subckt fouref_open vdd vss vref ibias pd dis por fast trim0 trim1 trim2 oa gate
XC vdd vss vref vraw gate oa x1 d1 a b pbias fast trim0 trim1 trim2 fouref_core
XB vdd vss pd dis pbias ibias a fouref_bias
XS gate x1 d1 b pd por vdd vss fouref_switches
.ends fouref_open

* close the loop
.subckt fouref vdd vss vref ibias pd dis por fast trim0 trim1 trim2
XO vdd vss vref ibias pd dis por fast trim0 trim1 trim2 g g fouref_open
.ends fouref
