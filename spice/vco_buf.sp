.subckt vco_buf vdd vss en ibias p n outp outn clk

* cml buffer
* input pair, switched fully by the 0.5 V tank swing
xin1 outn p cml_tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xin2 outp n cml_tail vss sg13_lv_nmos w=8u l=0.13u ng=4
* 420 ohm loads, 0.55 V swing per side
xloadp vdd outp vss rppd w=2u l=3u
xloadn vdd outn vss rppd w=2u l=3u
* 20 uA reference
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* 1.2 mA tail, 60x the reference
xtail cml_tail tail_gate vss vss sg13_lv_nmos w=120u l=0.5u ng=60

* enable
xinv enb en vdd vss sg13g2_inv_1
xpass ibias en tail_gate vss sg13_lv_nmos w=1u l=0.13u ng=1
xoff tail_gate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* clock path from p
* 54 fF coupling passes nearly 90% of the tank swing
xcp p clock_in cap_cmim w=6u l=6u
* header cuts the self-biased stage's current with en low
xhead clock_head enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xp1 clock_mid clock_in clock_head vdd sg13_lv_pmos w=3u l=0.13u ng=1
xn1 clock_mid clock_in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* 21 kohm self-bias, corner near 130 MHz
xselfbias clock_in clock_mid vss rppd w=0.5u l=40u
xclear clock_mid enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* output stages, ratio set for 50% duty into div2_out
xp2 clock_drive clock_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn2 clock_drive clock_mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xp5 clk clock_drive vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn5 clk clock_drive vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* matching load on n
xcn n dummy_in cap_cmim w=6u l=6u
xhead_dummy dummy_head enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xp3 dummy_mid dummy_in dummy_head vdd sg13_lv_pmos w=3u l=0.13u ng=1
xn3 dummy_mid dummy_in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xselfbias_dummy dummy_in dummy_mid vss rppd w=0.5u l=40u
xclear_dummy dummy_mid enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp4 dummy_out dummy_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn4 dummy_out dummy_mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* wiring
cwp p vss 3f
cwn n vss 3f
cwoutp outp vss 15f
cwoutn outn vss 15f
cwclk clk vss 5f
cwdummy dummy_out vss 5f
.ends
