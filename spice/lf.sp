.subckt lf vctrl vc1 vss

* r1
xr1 vctrl vc1 vss rppd w=1u l=77.55u $ 20 kohm

* c1, 14 units
xc1a vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit
xc1b vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit
xc1c vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit
xc1d vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit
xc1e vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit
xc1f vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit
xc1g vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit
xc1h vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit
xc1i vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit
xc1j vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit
xc1k vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit
xc1l vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit
xc1m vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit
xc1n vc1 vss cap_cmim w=40.8u l=40.8u $ 2.5 pf unit

* c2
* 1.0 pf, since the varactors, the pump and the precharge add 0.3 to 0.9 pf on vctrl, and the total keeps 55.9 degrees at the slow corner with G0 at 277 (model bench at ss)
xc2 vctrl vss cap_cmim w=25.6u l=25.6u $ 1.0 pf

cw1 vc1 vss 20f $ straps across the c1 array
cw2 vctrl vss 5f $ r1 and c2 routing

.ends lf
