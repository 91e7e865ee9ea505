* noise: VREF output noise

.include ../spice/fouref.spice
.include ../benches/fixture.inc

xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref

* Use the sparse solver, because KLU gives wrong .noise results in this ngspice.
.option sparse

.control
set num_threads=1
op

* check the operating point
let vr = v(vref)
let idd = -i(vsup)
let vr_mv = vr * 1000
let idd_ua = idd * 1e6
echo "op_vref_mv = $&vr_mv"
echo "op_idd_ua = $&idd_ua"
let alive = (vr gt 0.45) and (vr lt 0.55) and (idd gt 3e-6)
set live = 0
if alive
  set live = 1
end

* integrate from 1 Hz to 100 kHz
noise v(vref) vsup dec 10 1 100k 1

* record the density for the datasheet's plot
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat onoise_spectrum
setplot noise2
let vn = onoise_total * 1e6
if $live = 1
  echo "vn_uv = $&vn"
  * itemise it for scripts/noise_share.py, which splits the total by kit cell
  print all > noise_items.txt
else
  echo "noise: not alive at the operating point (see op_vref_mv, op_idd_ua): no figure"
end
.endc
.end
