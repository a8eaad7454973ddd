.subckt precharge vdd vss iladder pre0 pre1 vctrl vc1

* ladder current
* the ladder runs at four times iladder, because a tap's source resistance is its voltage over the ladder current, and at 10 ua the mid tap's 55 kohm would give the 37.5 pf filter a 2 us time constant
* the nmos copy is cascoded, since a plain one drifts by 5% with supply and corner and that error would pass into the calibrated loop gain
xm1 sense sense vss vss sg13_lv_nmos w=8u l=2u ng=2 $ long and wide for a low, well matched vgs
xm2 input input sense vss sg13_lv_nmos w=8u l=2u ng=2 $ cascode diode, sets the input near 0.7 v
xm3 copy sense vss vss sg13_lv_nmos w=8u l=2u ng=2 $ same as xm1
xm4 mirror input copy vss sg13_lv_nmos w=8u l=2u ng=2 $ same as xm2
xm5 mirror mirror vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ low vsg leaves the cascode its headroom at 1.14 v
xm6 head mirror vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ one of four units of xm5
xm7 head mirror vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ one of four units of xm5
xm8 head mirror vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ one of four units of xm5
xm9 head mirror vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ one of four units of xm5

* ladder enable
* released, the input opens and every mirror gate is pulled to its rail, so the cell and the bias branch feeding iladder draw nothing and no node is left floating
xm20 iladder drive input vss sg13_lv_nmos w=2u l=0.13u ng=1 $ with xm21, a few tens of mv at 10 ua
xm21 iladder driveb input vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ carries most of the current near 0.7 v
xm22 input driveb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pull-downs only hold the gates, leakage under 1e-5 of the branch
xm23 sense driveb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as xm22
xm24 copy driveb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as xm22
xm25 mirror drive vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds the ladder sources off

* ladder, taps at 5, 8 and 11 units
* the taps sit low in the window, where the tuning curve's gain is high and varies least, so the top of the spread stays below the varactor's flat end
xr1 vss ladder1 vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr2 ladder1 ladder2 vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr3 ladder2 ladder3 vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr4 ladder3 ladder4 vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr5 ladder4 low vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr6 low ladder6 vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr7 ladder6 ladder7 vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr8 ladder7 mid vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr9 mid ladder9 vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr10 ladder9 ladder10 vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr11 ladder10 top vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr12 top head vss rppd w=2u l=9.41u $ 1.25 kohm unit, keeps the mirror's drain where it was

* tap decode
xinv0 pre0b pre0 vdd vss sg13g2_inv_1
xinv1 pre1b pre1 vdd vss sg13g2_inv_1
xlow lowb pre0 pre1b vdd vss sg13g2_nand2_1
xlowinv lowon lowb vdd vss sg13g2_inv_1
xhigh highb pre0 pre1 vdd vss sg13g2_nand2_1
xhighinv highon highb vdd vss sg13g2_inv_1
xdrive driveb pre0 pre1 vdd vss sg13g2_nor2_1
xdriveinv drive driveb vdd vss sg13g2_inv_1

* tap select
* released, sel stays on the mid tap, which sits at 0 v with the ladder off
xm10 low lowon sel vss sg13_lv_nmos w=3u l=0.13u ng=2 $ in series with the tap, kept well below its resistance
xm11 low lowb sel vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ in series with the tap, kept well below its resistance
xm12 mid pre0b sel vss sg13_lv_nmos w=3u l=0.13u ng=2 $ in series with the tap, kept well below its resistance
xm13 mid pre0 sel vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ in series with the tap, kept well below its resistance
xm14 top highon sel vss sg13_lv_nmos w=3u l=0.13u ng=2 $ in series with the tap, kept well below its resistance
xm15 top highb sel vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ in series with the tap, kept well below its resistance

* filter switches
xm16 sel drive vctrl vss sg13_lv_nmos w=3u l=0.13u ng=2 $ settling against leakage, about 1 na open at 125 c
xm17 sel driveb vctrl vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ settling against leakage, about 1 na open at 125 c
xm18 sel drive vc1 vss sg13_lv_nmos w=3u l=0.13u ng=2 $ same as xm16
xm19 sel driveb vc1 vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ same as xm17

cw1 sel vss 10f $ tap and switch routing

.ends precharge
