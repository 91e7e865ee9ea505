* fouref_core: drawn core (hand-written)
.include fouref_opamp.spice
.include fouref_bgcore.spice
.include fouref_mirror.spice

* The op-amp's output oa and the mirror's gates are separate ports, so the stability bench can put its
* probe between them outside the drawn cell. fouref_open joins them.
.subckt fouref_core vdd vss vref vraw gate oa x1 d1 a b pbias fast trim0 trim1 trim2
XOA inp inm oa x1 d1 pbias vdd vss fouref_opamp
XBG a b inm inp vss fouref_bgcore
XMR gate a b vraw vref fast trim0 trim1 trim2 vdd vss fouref_mirror
.ends fouref_core
