* top_op: the extracted top cell at its operating point

.include ../spice/fouref.spice
.include ../benches/fixture.inc

* take fouref whole from the configuration (signoff/fouref_top.toml extracts it flat); signoff renames
* the fixture's node sets to the flat netlist's names
xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref

.control
set num_threads=1
op

* print VREF and ibias only at a live operating point
let vr = v(vref)
let idd = -i(vsup)
let vr_mv = vr * 1000
let idd_ua = idd * 1e6
let ib_na = i(v.xload.vli) * 1e9
echo "top_idd_ua = $&idd_ua"
if (vr gt 0.45) and (vr lt 0.55) and (idd gt 3e-6)
  echo "vref_mv = $&vr_mv"
  echo "ibias_na = $&ib_na"
else
  echo "top_op: not alive (VREF $&vr_mv mV, supply current $&idd_ua uA): no figure"
end
.endc
.end
