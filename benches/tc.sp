* tc: VREF over temperature

.include ../spice/fouref.spice
.include ../benches/fixture.inc

xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref
.control
set num_threads=1

* sweep from the deck's temperature, on the 5 C grid, up to 100 C, then down to 0 C
* Each sweep starts where the configuration's .temp put the circuit: on the extracted core at ff
* (.temp 100) a sweep that began at 25 C found no operating point (gmin, source stepping and the
* transient operating point all failed), while one that began at 95 or 100 C converged.
let t0 = 5 * floor(($temp + 2.5) / 5)
let t0 = (t0 gt 100) * 100 + (t0 le 100) * (t0 ge 0) * t0
dc temp $&t0 100 5
let vhot = v(vref)
let ihot = -i(vsup)
dc temp $&t0 0 -5
let vcold = v(vref)
let icold = -i(vsup)

* record both sweeps for the plots
set wr_singlescale
set wr_vecnames
wrdata tc_cold.dat v(vref)
setplot dc1
wrdata tc_hot.dat v(vref)
setplot dc2

* take the box over both sweeps (dc1 up, dc2 down; t0 is counted in both)
let vhot = dc1.vhot
let ihot = dc1.ihot
let hmax = vecmax(vhot)
let cmax = vecmax(vcold)
let hmin = vecmin(vhot)
let cmin = vecmin(vcold)
let vmax = (hmax ge cmax) * hmax + (hmax lt cmax) * cmax
let vmin = (hmin le cmin) * hmin + (hmin gt cmin) * cmin
let nh = length(vhot)
let nc = length(vcold)
let vmean = (mean(vhot) * nh + mean(vcold) * nc) / (nh + nc)

* require a live state at every point
let ihmin = vecmin(ihot)
let icmin = vecmin(icold)
let imin = (ihmin le icmin) * ihmin + (ihmin gt icmin) * icmin
let ihmax = vecmax(ihot)
let icmax = vecmax(icold)
let imax = (ihmax ge icmax) * ihmax + (ihmax lt icmax) * icmax
let alive = (vmin gt 0.45) and (vmax lt 0.55) and (imin gt 3e-6)

* print the box TC
let tc = (vmax - vmin) / (vmean * 100) * 1e6
let vmin_mv = vmin * 1000
let vmax_mv = vmax * 1000
let imin_ua = imin * 1e6
let imax_ua = imax * 1e6
echo "vref_min_mv = $&vmin_mv"
echo "vref_max_mv = $&vmax_mv"
echo "idd_min_ua = $&imin_ua"
echo "idd_max_ua = $&imax_ua"
if alive
  echo "tc_ppm = $&tc"
else
  echo "tc: not alive (VREF $&vmin_mv .. $&vmax_mv mV, supply current down to $&imin_ua uA): no figure"
end
.endc
.end
