* loads.inc: the next stage of each output, as the chip's LDOs and monitors present it (the user's devices,
* not the IP's): ibias into an LDO's NMOS input diode (through VLI, a 0 V ammeter); vref into an LDO error amplifier's input gate, a
* thick-oxide PMOS (sg13_hv_pmos) whose source and well sit near vdd, as in a PMOS input pair. The
* datasheet limits the DC load on vref to 25 pA (0.5 mV through Rf); this gate draws none in the kit's card.
.subckt ldo_load vdd vref ibias
VLI ibias li 0
XLI li li 0 0 sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLV vdd vref vdd vdd sg13_hv_pmos w=10u l=1u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XCW1 vref 0 cparasitic c=20f
.ends ldo_load
