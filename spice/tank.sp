.subckt tank vss vtune b0 b1 b2 b3 p n

* varactor pair
* Single-finger units are repeated with m on the kit device, because the rf model's loss grows steeply with fingers per device.
* 0.3u moves the C-V transition about 40 mV up the window against 0.2u, at a Q near 60 at mid.
* 30 units give Kvco of 114 to 140 MHz/V near mid at typical
xvarp vtune p vtune vss sg13_lv_nmos w=2u l=0.3u ng=1 m=30 rfmode=1
xvarn vtune n vtune vss sg13_lv_nmos w=2u l=0.3u ng=1 m=30 rfmode=1

* band bank
* Drain and source rest at vss through rppd, since the tank has no supply to hold them higher.
* An off bit's nodes then swing about 0.37 V either side of 0 V, just short of turning the switch or its junctions on.
* 65 fF per side, about 0.8% per step
* Top plates on p and n, so the bottom plate's substrate capacitance loads the bank node rather than the tank.
xc0p p bank0_p cap_cmim w=6.6u l=6.6u
* 4 x 5u units, on Q about 40 with its caps
xs0 bank0_p b0 bank0_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=4 rfmode=1
xc0n n bank0_n cap_cmim w=6.6u l=6.6u
* 32 kohm, loads the tank by under 2%
* l is one of five stripes joined by four bends, as the layout's generator draws it
xr0p bank0_p vss vss rppd w=0.5u l=12u b=4 ps=0.18u
xr0n bank0_n vss vss rppd w=0.5u l=12u b=4 ps=0.18u

* bit 1, twice bit 0
xc1p p bank1_p cap_cmim w=6.6u l=13.2u
xs1 bank1_p b1 bank1_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=8 rfmode=1
xc1n n bank1_n cap_cmim w=6.6u l=13.2u
xr1p bank1_p vss vss rppd w=0.5u l=12u b=4 ps=0.18u
xr1n bank1_n vss vss rppd w=0.5u l=12u b=4 ps=0.18u

* bit 2, four times bit 0
xc2p p bank2_p cap_cmim w=13.2u l=13.2u
xs2 bank2_p b2 bank2_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=16 rfmode=1
xc2n n bank2_n cap_cmim w=13.2u l=13.2u
xr2p bank2_p vss vss rppd w=0.5u l=12u b=4 ps=0.18u
xr2n bank2_n vss vss rppd w=0.5u l=12u b=4 ps=0.18u

* bit 3, eight times bit 0
xc3p p bank3_p cap_cmim w=13.2u l=26.4u
xs3 bank3_p b3 bank3_n vss sg13_lv_nmos w=5u l=0.13u ng=1 m=32 rfmode=1
xc3n n bank3_n cap_cmim w=13.2u l=26.4u
xr3p bank3_p vss vss rppd w=0.5u l=12u b=4 ps=0.18u
xr3n bank3_n vss vss rppd w=0.5u l=12u b=4 ps=0.18u

.ends
