.subckt tank vss vtune b0 b1 b2 b3 b0b b1b b2b b3b p n

* varactor pair
* Single-finger units are repeated with m on the kit device, because the rf model's loss grows steeply with fingers per device.
* 0.3u moves the C-V transition about 40 mV up the window against 0.2u, at a Q near 60 at mid.
* 38 units, so that a band step, the spread and the drift after search fit on the steep part at slow and cold
xvarp vtune p vtune vss sg13_lv_nmos w=2u l=0.3u ng=1 m=38 rfmode=1
xvarn vtune n vtune vss sg13_lv_nmos w=2u l=0.3u ng=1 m=38 rfmode=1

* band bank
* Bit k is 2^k copies of the bit-0 cell, so every step is equal. The copies of a bit share its nodes
* bankK_a and bankK_b, so each device of a bit is counted with m: a cap per copy and side, three 5u
* switch units and one of each bias resistor per copy.
* An off bit's nodes rest at half the supply between its complement and vss, so the swing never turns
* its switch or junctions on. An on bit's nodes rest at 0 V under a 1.2 V gate.
* Top plates on p and n, so the bottom plate's substrate capacitance loads the bank node rather than the tank.

* bit 0
xc0p p bank0_a cap_cmim w=6.9u l=6.9u $ 0.78% a step at typical
xc0n n bank0_b cap_cmim w=6.9u l=6.9u
xs0 bank0_a b0 bank0_b vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
* 64 kohm each, 19 uA a copy while off; l is one of eight stripes joined by seven bends
xr0ah bank0_a b0b vss rppd w=0.5u l=15u b=7 ps=0.18u
xr0al bank0_a vss vss rppd w=0.5u l=15u b=7 ps=0.18u
xr0bh bank0_b b0b vss rppd w=0.5u l=15u b=7 ps=0.18u
xr0bl bank0_b vss vss rppd w=0.5u l=15u b=7 ps=0.18u

* bit 1, two copies
xc1p0 p bank1_a cap_cmim w=6.9u l=6.9u
xc1p1 p bank1_a cap_cmim w=6.9u l=6.9u
xc1n0 n bank1_b cap_cmim w=6.9u l=6.9u
xc1n1 n bank1_b cap_cmim w=6.9u l=6.9u
xs1 bank1_a b1 bank1_b vss sg13_lv_nmos w=5u l=0.13u ng=1 m=6 rfmode=1
xr1ah bank1_a b1b vss rppd w=0.5u l=15u b=7 ps=0.18u m=2
xr1al bank1_a vss vss rppd w=0.5u l=15u b=7 ps=0.18u m=2
xr1bh bank1_b b1b vss rppd w=0.5u l=15u b=7 ps=0.18u m=2
xr1bl bank1_b vss vss rppd w=0.5u l=15u b=7 ps=0.18u m=2

* bit 2, four copies
xc2p0 p bank2_a cap_cmim w=6.9u l=6.9u
xc2p1 p bank2_a cap_cmim w=6.9u l=6.9u
xc2p2 p bank2_a cap_cmim w=6.9u l=6.9u
xc2p3 p bank2_a cap_cmim w=6.9u l=6.9u
xc2n0 n bank2_b cap_cmim w=6.9u l=6.9u
xc2n1 n bank2_b cap_cmim w=6.9u l=6.9u
xc2n2 n bank2_b cap_cmim w=6.9u l=6.9u
xc2n3 n bank2_b cap_cmim w=6.9u l=6.9u
xs2 bank2_a b2 bank2_b vss sg13_lv_nmos w=5u l=0.13u ng=1 m=12 rfmode=1
xr2ah bank2_a b2b vss rppd w=0.5u l=15u b=7 ps=0.18u m=4
xr2al bank2_a vss vss rppd w=0.5u l=15u b=7 ps=0.18u m=4
xr2bh bank2_b b2b vss rppd w=0.5u l=15u b=7 ps=0.18u m=4
xr2bl bank2_b vss vss rppd w=0.5u l=15u b=7 ps=0.18u m=4

* bit 3, eight copies
xc3p0 p bank3_a cap_cmim w=6.9u l=6.9u
xc3p1 p bank3_a cap_cmim w=6.9u l=6.9u
xc3p2 p bank3_a cap_cmim w=6.9u l=6.9u
xc3p3 p bank3_a cap_cmim w=6.9u l=6.9u
xc3p4 p bank3_a cap_cmim w=6.9u l=6.9u
xc3p5 p bank3_a cap_cmim w=6.9u l=6.9u
xc3p6 p bank3_a cap_cmim w=6.9u l=6.9u
xc3p7 p bank3_a cap_cmim w=6.9u l=6.9u
xc3n0 n bank3_b cap_cmim w=6.9u l=6.9u
xc3n1 n bank3_b cap_cmim w=6.9u l=6.9u
xc3n2 n bank3_b cap_cmim w=6.9u l=6.9u
xc3n3 n bank3_b cap_cmim w=6.9u l=6.9u
xc3n4 n bank3_b cap_cmim w=6.9u l=6.9u
xc3n5 n bank3_b cap_cmim w=6.9u l=6.9u
xc3n6 n bank3_b cap_cmim w=6.9u l=6.9u
xc3n7 n bank3_b cap_cmim w=6.9u l=6.9u
xs3 bank3_a b3 bank3_b vss sg13_lv_nmos w=5u l=0.13u ng=1 m=24 rfmode=1
xr3ah bank3_a b3b vss rppd w=0.5u l=15u b=7 ps=0.18u m=8
xr3al bank3_a vss vss rppd w=0.5u l=15u b=7 ps=0.18u m=8
xr3bh bank3_b b3b vss rppd w=0.5u l=15u b=7 ps=0.18u m=8
xr3bl bank3_b vss vss rppd w=0.5u l=15u b=7 ps=0.18u m=8

.ends
