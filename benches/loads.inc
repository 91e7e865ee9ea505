* loads.inc: next stage of each output

.subckt ldo_load vdd vref ibias cload=0
* sink ibias into an LDO's NMOS input diode, through an ammeter
VLI ibias li 0
XLI li li 0 0 sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* load vref with a thick-oxide PMOS input gate, which draws no DC current in the kit's card
XLV vdd vref vdd vdd sg13_hv_pmos w=10u l=1u as=2.9p ad=2.9p ps=20.58u pd=20.58u
* add the wire and the reference input's decoupling
XCW1 vref 0 cparasitic c={20f + cload}
.ends ldo_load
