.subckt bias vdd vss en ipump iladder ivco icml ibuf

* reference
* the loop forces the vgs of xmsense across the resistor, so the current is vgs/r and does not follow the supply
* the resistor still sets the current, so the pump scales as 1/R like the filter resistor
xmref bias_ref bias_ref vdd vdd sg13_lv_pmos w=6u l=1u ng=4 $ 10 uA in four 2.5 uA fingers
xmcopy sense_drain bias_ref vdd vdd sg13_lv_pmos w=3u l=1u ng=2 $ half of xmref, 5 uA to save standby current
xmsense sense_drain resistor_top vss vss sg13_lv_nmos w=1u l=2u ng=1 $ w/l of 0.5 at 5 ua puts 0.46 v across the resistor, where the current drifts least with temperature
xmfollow bias_ref sense_drain resistor_top vss sg13_lv_nmos w=8u l=1u ng=2 $ wide, to keep sense_drain low enough for xmcopy at 1.14 v and -40 c
xrref resistor_top vss vss rppd w=1u l=181u $ 46 kohm, 10 uA at 0.46 v

* start-up
* the loop also rests with no current, so xmstart pulls the gate line down until sense_drain rises and xmkill turns it off
xmstart bias_ref start vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ pulls the gate line hard at start, off in operation
xmkill start sense_drain vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds start near 0 v against the pull-up
xmpull_top pull vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 $ two long devices in series keep the pull-up current under 1 ua
xmpull_bottom start vss pull vdd sg13_lv_pmos w=0.5u l=20u ng=1 $ same as xmpull_top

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
