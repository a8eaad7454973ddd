.subckt cml2cmos vdd vss en inp inn out

xinv_en enb en vdd vss sg13g2_inv_1

* input pair into a mirror
xm1 mirror inp tail vss sg13_lv_nmos w=3u l=0.13u ng=2 $ full steering on the 0.5 V cml swing
xm2 mid inn tail vss sg13_lv_nmos w=3u l=0.13u ng=2 $ full steering on the 0.5 V cml swing
xm3 mirror mirror vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ diode
xm4 mid mirror vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ 1:1 copy pulls mid up
xrtail tail tail_on vss rppd w=1u l=6u $ 1.6 kOhm from the 0.3 V source node sets the pair current
xmtail_on tail_on en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ switch, small against the tail resistor
xmset mid en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds mid high in reset; a pull-down here would draw current through both input devices
cwmid mid vss 2f $ local route
cwmirror mirror vss 2f $ local route

* output drive
* mid swings from the 0.25 V source node to vdd, so the first inverter trips high to keep the duty cycle near half
xm5 drive mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 1:2 trips near the middle of the mid swing
xm6 drive mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 1:2 trips near the middle of the mid swing
cwdrive drive vss 2f $ local route
xm7 out drive vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ drives the next cell's 14 um clock input
xm8 out enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds out low in reset
xm9 out_up enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ stacked pair matches a 2u single pull-up
xm10 out drive out_up vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ stacked pair matches a 2u single pull-up
.ends cml2cmos
