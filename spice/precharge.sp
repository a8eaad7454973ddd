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

* tap replica
* The taps follow the varactor's C-V transition, which sits at the tank's common mode less the varactor's
* threshold. The replica pmos gives the common mode at the core pmos pair's current density, and the follower,
* of the varactor's length and with its body at vss, takes off the threshold.
* The replica alone moves 1.28 times as far as the transition over the corners, because the running core's
* common mode follows the process less than a pmos at dc does, so the ladder's foot is tied to the follower
* through one unit and to vss through four. The mid tap then moves 0.69 times as far as the transition
* (0.29 V at ss, 1.14 V, -40 c to 0.47 V at ff, 1.14 V, 125 c), which keeps every lock point where the
* pump holds its current.
xm26 replica input replica_sink vss sg13_lv_nmos w=16u l=2u ng=4 $ cascode, as xm4
xm27 replica_sink sense vss vss sg13_lv_nmos w=16u l=2u ng=4 $ 20 ua, two units of xm1
xm28 replica replica vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 $ 4u fingers at 1.7 ua/um, the core pair's density
xm29 follower_supply replica follower vss sg13_lv_nmos w=4u l=0.3u ng=2 $ sets the mid tap on the transition at typical
xm30 follower sense vss vss sg13_lv_nmos w=32u l=2u ng=8 $ 40 ua; plain, for headroom near 0.1 v
xm31 follower_supply driveb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ released, the follower would drive the foot's resistors
xr7 follower foot vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr8 foot foot1 vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr9 foot1 foot2 vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr10 foot2 foot3 vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr11 foot3 vss vss rppd w=2u l=9.41u $ 1.25 kohm unit

* ladder, taps at 1, 3 and 5 units above the foot
* Chords of two units keep the calibration's count difference near G0 with the wider varactor, and
* read the gain closer to the lock points.
xr1 foot low vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr2 low ladder2 vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr3 ladder2 mid vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr4 mid ladder4 vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr5 ladder4 top vss rppd w=2u l=9.41u $ 1.25 kohm unit
xr6 top head vss rppd w=2u l=9.41u $ 1.25 kohm unit, keeps the mirror's drain off the top tap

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
* released, sel stays on the mid tap, which the foot's resistors hold at 0 v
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
