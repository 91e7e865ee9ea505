* core_op: extracted core at its operating point

.include ../spice/fouref.spice
.include ../benches/fixture.inc

* take fouref_core from the configuration (extracted in signoff/fouref_core.toml), the rest as schematics
xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref
.control
set num_threads=1
op

* print VREF only at a live operating point
let vr = v(vref)
let idd = -i(vsup)
let vr_mv = vr * 1000
let idd_ua = idd * 1e6
echo "core_idd_ua = $&idd_ua"
if (vr gt 0.45) and (vr lt 0.55) and (idd gt 3e-6)
  echo "vref_mv = $&vr_mv"
else
  echo "core_op: not alive (VREF $&vr_mv mV, supply current $&idd_ua uA): no figure"
end
.endc
.end
