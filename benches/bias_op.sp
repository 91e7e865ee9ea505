* bias_op: extracted PTAT generator at its operating point

* feed the rail through 10 ohm, with an ammeter on the block's own supply
vsup vs 0 dc {vdd}
rsup vs vdd 10
vdut vdd vddb 0

* hold pd and dis low through 1 kohm, as the sequencer does while running
vctl ctl 0 0
rpd ctl pd 1k
rdis ctl dis 1k

xdut vddb 0 pd dis pbias ibias bleed fouref_bias

* load pbias like the op-amp's copies (0.5 uA and 1 uA) into NMOS diodes
xl1  dl1 pbias vdd vdd sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl1n dl1 dl1 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2  dl2 pbias vdd vdd sg13_lv_pmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xl2n dl2 dl2 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sink ibias into an LDO's NMOS input diode, as ldo_load does, through an ammeter
vib ibias li 0
xli li li 0 0 sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* feed the bleed into the core's node a, about 0.5 V, through an ammeter
vbl bleed na 0
rna na nsrc 10k
vna nsrc 0 0.5

.control
set num_threads=1
op

* report the currents
let ib_na = i(vib) / 1n
let bl_na = i(vbl) / 1n
let idd_ua = i(vdut) / 1u
echo "ibias_na = $&ib_na"
echo "bleed_na = $&bl_na"
echo "idd_ua = $&idd_ua"
.endc
.end
