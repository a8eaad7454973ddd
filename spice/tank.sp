.subckt tank vss vtune b0 b1 b2 b3 b0b b1b b2b b3b p n

* varactor pair
* Single-finger units are repeated with m on the kit device, because the rf model's loss grows steeply with fingers per device.
* 0.3u moves the C-V transition about 40 mV up the window against 0.2u, at a Q near 60 at mid.
* 57 units, so that a band step and the spread take little enough of the steep part that the held band still
* locks on it after the whole temperature range at one supply
xvarp vtune p vtune vss sg13_lv_nmos w=2u l=0.3u ng=1 m=57 rfmode=1
xvarn vtune n vtune vss sg13_lv_nmos w=2u l=0.3u ng=1 m=57 rfmode=1

* band bank
* Bit k is 2^k copies of the bit-0 cell, so every step is equal; each copy has its own nodes bankK_I_p and
* bankK_I_n, as the layout draws it.
* Cell: 6.9u caps for a 0.78% step at typical; a 5u switch of three units; four 64 kohm rppd resistors
* (l is one of seven stripes joined by six bends, so the two heads lie at opposite ends as the layout needs),
* 19 uA a copy while off.
* An off bit's nodes rest at half the supply between its complement and vss, so the swing never turns
* its switch or junctions on. An on bit's nodes rest at 0 V under a 1.2 V gate.
* Top plates on p and n, so the bottom plate's substrate capacitance loads the bank node rather than the tank.

xc0_0p p bank0_0_p cap_cmim w=6.9u l=6.9u
xc0_0n n bank0_0_n cap_cmim w=6.9u l=6.9u
xs0_0 bank0_0_p b0 bank0_0_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr0_0pb bank0_0_p b0b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr0_0nb bank0_0_n b0b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr0_0pv bank0_0_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr0_0nv bank0_0_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc1_0p p bank1_0_p cap_cmim w=6.9u l=6.9u
xc1_0n n bank1_0_n cap_cmim w=6.9u l=6.9u
xs1_0 bank1_0_p b1 bank1_0_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr1_0pb bank1_0_p b1b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr1_0nb bank1_0_n b1b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr1_0pv bank1_0_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr1_0nv bank1_0_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc1_1p p bank1_1_p cap_cmim w=6.9u l=6.9u
xc1_1n n bank1_1_n cap_cmim w=6.9u l=6.9u
xs1_1 bank1_1_p b1 bank1_1_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr1_1pb bank1_1_p b1b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr1_1nb bank1_1_n b1b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr1_1pv bank1_1_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr1_1nv bank1_1_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc2_0p p bank2_0_p cap_cmim w=6.9u l=6.9u
xc2_0n n bank2_0_n cap_cmim w=6.9u l=6.9u
xs2_0 bank2_0_p b2 bank2_0_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr2_0pb bank2_0_p b2b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr2_0nb bank2_0_n b2b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr2_0pv bank2_0_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr2_0nv bank2_0_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc2_1p p bank2_1_p cap_cmim w=6.9u l=6.9u
xc2_1n n bank2_1_n cap_cmim w=6.9u l=6.9u
xs2_1 bank2_1_p b2 bank2_1_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr2_1pb bank2_1_p b2b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr2_1nb bank2_1_n b2b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr2_1pv bank2_1_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr2_1nv bank2_1_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc2_2p p bank2_2_p cap_cmim w=6.9u l=6.9u
xc2_2n n bank2_2_n cap_cmim w=6.9u l=6.9u
xs2_2 bank2_2_p b2 bank2_2_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr2_2pb bank2_2_p b2b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr2_2nb bank2_2_n b2b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr2_2pv bank2_2_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr2_2nv bank2_2_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc2_3p p bank2_3_p cap_cmim w=6.9u l=6.9u
xc2_3n n bank2_3_n cap_cmim w=6.9u l=6.9u
xs2_3 bank2_3_p b2 bank2_3_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr2_3pb bank2_3_p b2b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr2_3nb bank2_3_n b2b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr2_3pv bank2_3_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr2_3nv bank2_3_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc3_0p p bank3_0_p cap_cmim w=6.9u l=6.9u
xc3_0n n bank3_0_n cap_cmim w=6.9u l=6.9u
xs3_0 bank3_0_p b3 bank3_0_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr3_0pb bank3_0_p b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_0nb bank3_0_n b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_0pv bank3_0_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_0nv bank3_0_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc3_1p p bank3_1_p cap_cmim w=6.9u l=6.9u
xc3_1n n bank3_1_n cap_cmim w=6.9u l=6.9u
xs3_1 bank3_1_p b3 bank3_1_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr3_1pb bank3_1_p b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_1nb bank3_1_n b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_1pv bank3_1_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_1nv bank3_1_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc3_2p p bank3_2_p cap_cmim w=6.9u l=6.9u
xc3_2n n bank3_2_n cap_cmim w=6.9u l=6.9u
xs3_2 bank3_2_p b3 bank3_2_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr3_2pb bank3_2_p b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_2nb bank3_2_n b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_2pv bank3_2_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_2nv bank3_2_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc3_3p p bank3_3_p cap_cmim w=6.9u l=6.9u
xc3_3n n bank3_3_n cap_cmim w=6.9u l=6.9u
xs3_3 bank3_3_p b3 bank3_3_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr3_3pb bank3_3_p b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_3nb bank3_3_n b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_3pv bank3_3_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_3nv bank3_3_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc3_4p p bank3_4_p cap_cmim w=6.9u l=6.9u
xc3_4n n bank3_4_n cap_cmim w=6.9u l=6.9u
xs3_4 bank3_4_p b3 bank3_4_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr3_4pb bank3_4_p b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_4nb bank3_4_n b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_4pv bank3_4_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_4nv bank3_4_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc3_5p p bank3_5_p cap_cmim w=6.9u l=6.9u
xc3_5n n bank3_5_n cap_cmim w=6.9u l=6.9u
xs3_5 bank3_5_p b3 bank3_5_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr3_5pb bank3_5_p b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_5nb bank3_5_n b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_5pv bank3_5_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_5nv bank3_5_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc3_6p p bank3_6_p cap_cmim w=6.9u l=6.9u
xc3_6n n bank3_6_n cap_cmim w=6.9u l=6.9u
xs3_6 bank3_6_p b3 bank3_6_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr3_6pb bank3_6_p b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_6nb bank3_6_n b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_6pv bank3_6_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_6nv bank3_6_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

xc3_7p p bank3_7_p cap_cmim w=6.9u l=6.9u
xc3_7n n bank3_7_n cap_cmim w=6.9u l=6.9u
xs3_7 bank3_7_p b3 bank3_7_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=3 rfmode=1
xr3_7pb bank3_7_p b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_7nb bank3_7_n b3b vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_7pv bank3_7_p vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u
xr3_7nv bank3_7_n vss vss rppd w=0.5u l=17.3u b=6 ps=0.18u

.ends
