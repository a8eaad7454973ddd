.subckt bias vdd vss en ipump iladder ivco icml ibuf

* reference
* the resistor sets the current, so the pump scales as 1/R like the filter resistor
xmref bias_ref bias_ref vdd vdd sg13_lv_pmos w=6u l=1u ng=4 $ 10 uA in four 2.5 uA fingers
xrref bias_ref vss vss rppd w=1u l=257u $ 66 kohm, 10 uA across the diode

* mirrors
xmladder iladder bias_ref vdd vdd sg13_lv_pmos w=6u l=1u ng=4 $ 10 uA, stays on in standby
xmpump pump_drain bias_ref vdd vdd sg13_lv_pmos w=6u l=1u ng=4 $ 10 uA
xmvco vco_drain bias_ref vdd vdd sg13_lv_pmos w=30u l=1u ng=20 $ 50 uA
xmcml cml_drain bias_ref vdd vdd sg13_lv_pmos w=12u l=1u ng=8 $ 20 uA
xmbuf buf_drain bias_ref vdd vdd sg13_lv_pmos w=12u l=1u ng=8 $ 20 uA

* output switches
* the outputs are gated at the drains, so the shared gate line stays biased through standby.
* each switch sits in its own well tied to its source, because body effect at the low source voltage would starve it.
xinvert enable_b en vdd vss sg13g2_inv_1
xswpump ipump enable_b pump_drain pump_drain sg13_lv_pmos w=2u l=0.13u ng=1 $ about 20 mV drop at 10 uA
xswvco ivco enable_b vco_drain vco_drain sg13_lv_pmos w=16u l=0.13u ng=8 $ keeps the drop under 0.1 V at 50 uA
xswcml icml enable_b cml_drain cml_drain sg13_lv_pmos w=8u l=0.13u ng=4 $ keeps the drop under 0.1 V at 20 uA
xswbuf ibuf enable_b buf_drain buf_drain sg13_lv_pmos w=8u l=0.13u ng=4 $ keeps the drop under 0.1 V at 20 uA

* wire loads
cw1 bias_ref vss 20f $ gate line along the mirror row
cw2 ipump vss 10f
cw3 iladder vss 10f
cw4 ivco vss 10f
cw5 icml vss 10f
cw6 ibuf vss 10f

.ends bias
