.subckt div23_cml vdd vss en ibias inp inn modin p modout outp outn

* control levels
xinv_en enb en vdd vss sg13g2_inv_1
xinv_foot en_foot enb vdd vss sg13g2_inv_4 $ drives the 96u footer gate
xdelay en_late en vdd vss sg13g2_dlygate4sd3_1
xpulse preset enb en_late vdd vss sg13g2_nor2_1
xinv_mod modinb modin vdd vss sg13g2_inv_1
xinv_p pb p vdd vss sg13g2_inv_1

* bias
* the clock pairs are the tail devices themselves; with no stacked current source the data pairs keep their headroom at 1.14 V
xmdiode ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 20 uA at 20 uA/um sets the tail gate bias
xcdecouple ibias vss cap_cmim w=10u l=10u $ 150 fF holds the bias against the clock kick through the resistors
xrbiasp ibias clkp vss rppd w=0.5u l=19u $ 10 kOhm, 3 ns with the coupling cap, settles well inside the wake delay
xrbiasn ibias clkn vss rppd w=0.5u l=19u $ 10 kOhm, as above
xccouplep inp clkp cap_cmim w=14u l=14u $ 290 fF, large against the tail gates, so most of the clock passes
xccouplen inn clkn cap_cmim w=14u l=14u $ 290 fF, as above
cwclkp clkp vss 3f $ route to the tail gates
cwclkn clkn vss 3f $ route to the tail gates
xmfoot foot en_foot vss vss sg13_lv_nmos w=96u l=0.13u ng=16 $ a few mV; the 20 mV of a 24u footer starved the tails at ss

* state at release
* a small bias-derived current pulls each latch to a fixed state for a pulse after en rises (about 260 ps at tt), across the footer's turn-on
* the pull is off in reset, since a pull on a resistor load draws current for as long as it is held
xmpreset1 outp ibias preset1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 20 uA into the load sets the state
xmpreset1_on preset1 preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch, drop small against the preset device
xmpreset2 nextn ibias preset2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 20 uA
xmpreset2_on preset2 preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch, drop small against the preset device
xmpreset3 prevn ibias preset3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 20 uA
xmpreset3_on preset3 preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch, drop small against the preset device
xmpreset4 modout ibias preset4 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 20 uA
xmpreset4_on preset4 preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch, drop small against the preset device

* next-state latch, transparent while clk low: next = not out, or modout and p
* modout and p carry twice the current of the out pair and split it evenly when inactive, so each state wins by one unit
xrnextp vdd nextp vss rppd w=1u l=9.5u $ 2.5 kOhm, 0.5 V hold swing at 200 uA
xrnextn vdd nextn vss rppd w=1u l=9.5u $ 2.5 kOhm, as above
xmnext1 nextn outn tail_next_out vss sg13_lv_nmos w=2u l=0.13u ng=2 $ 100 uA pair
xmnext2 nextp outp tail_next_out vss sg13_lv_nmos w=2u l=0.13u ng=2 $ 100 uA pair
xmnext_tail1 tail_next_out clkn foot vss sg13_lv_nmos w=1.9u l=0.13u ng=2 $ 100 uA while clk low
xmnext3 nextn modout swallow_gate vss sg13_lv_nmos w=4u l=0.13u ng=2 $ takes all 200 uA of its tail
xmnext_gate swallow_gate p tail_next_swallow vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 0.7 V overdrive, small drop
xmnext4 nextn modout_n tail_next_swallow vss sg13_lv_nmos w=2u l=0.13u ng=2 $ half of the even split
xmnext5 nextp modout_n tail_next_swallow vss sg13_lv_nmos w=2u l=0.13u ng=2 $ half of the even split
xmnext6 nextn pb tail_next_swallow vss sg13_lv_nmos w=2u l=0.13u ng=2 $ keeps the split with p low
xmnext7 nextp pb tail_next_swallow vss sg13_lv_nmos w=2u l=0.13u ng=2 $ keeps the split with p low
xmnext_tail2 tail_next_swallow clkn foot vss sg13_lv_nmos w=3.8u l=0.13u ng=2 $ 200 uA while clk low
xmnext_hold1 nextp nextn tail_next_hold vss sg13_lv_nmos w=5u l=0.13u ng=2 $ 3u left a balanced, non-toggling state stable at ss
xmnext_hold2 nextn nextp tail_next_hold vss sg13_lv_nmos w=5u l=0.13u ng=2 $ as above
xmnext_tail3 tail_next_hold clkp foot vss sg13_lv_nmos w=3.7u l=0.13u ng=2 $ 200 uA while clk high
cwnextp nextp vss 3f $ local route
cwnextn nextn vss 3f $ local route

* output latch, transparent while clk high: out = next
xroutp vdd outp vss rppd w=1u l=8u $ 2.1 kOhm, 0.5 V swing at 240 uA
xroutn vdd outn vss rppd w=1u l=8u $ 2.1 kOhm, as above
xmout1 outp nextn tail_out vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 240 uA pair
xmout2 outn nextp tail_out vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 240 uA pair
xmout_tail1 tail_out clkp foot vss sg13_lv_nmos w=4.4u l=0.13u ng=2 $ 240 uA while clk high
xmout_hold1 outp outn tail_out_hold vss sg13_lv_nmos w=5u l=0.13u ng=2 $ 3u left a balanced, non-toggling state stable at ss
xmout_hold2 outn outp tail_out_hold vss sg13_lv_nmos w=5u l=0.13u ng=2 $ as above
xmout_tail2 tail_out_hold clkn foot vss sg13_lv_nmos w=4.4u l=0.13u ng=2 $ 240 uA while clk low
cwoutp outp vss 5f $ route to cml2cmos
cwoutn outn vss 5f $ route to cml2cmos

* previous-out latch, transparent while clk low
xrprevp vdd prevp vss rppd w=1u l=27u $ 7 kOhm, 0.42 V at 60 uA
xrprevn vdd prevn vss rppd w=1u l=27u $ 7 kOhm, as above
xmprev1 prevp outn tail_prev vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 60 uA pair
xmprev2 prevn outp tail_prev vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 60 uA pair
xmprev_tail1 tail_prev clkn foot vss sg13_lv_nmos w=1.1u l=0.13u ng=1 $ 60 uA while clk low
xmprev_hold1 prevp prevn tail_prev_hold vss sg13_lv_nmos w=1u l=0.13u ng=1 $ hold pair
xmprev_hold2 prevn prevp tail_prev_hold vss sg13_lv_nmos w=1u l=0.13u ng=1 $ hold pair
xmprev_tail2 tail_prev_hold clkp foot vss sg13_lv_nmos w=1.1u l=0.13u ng=1 $ 60 uA while clk high
cwprevp prevp vss 2f $ local route
cwprevn prevn vss 2f $ local route

* swallow latch, transparent while clk high: modout = modin and not prev
* modin is sampled at the falling clk edge half an input period after out rises, which leaves the path back through cml2cmos and the next cell up to two and a half input periods
xrmodout vdd modout vss rppd w=1u l=13.4u $ 3.5 kOhm, 0.42 V at 120 uA
xrmodout_n vdd modout_n vss rppd w=1u l=13.4u $ 3.5 kOhm, as above
xmswallow1 modout_n prevn modin_gate vss sg13_lv_nmos w=2u l=0.13u ng=2 $ 120 uA pair
xmswallow_gate modin_gate modin tail_swallow vss sg13_lv_nmos w=2u l=0.13u ng=2 $ rail-to-rail gate, light load on modin
xmswallow2 modout prevp tail_swallow vss sg13_lv_nmos w=2u l=0.13u ng=2 $ 120 uA pair
xmswallow3 modout modinb tail_swallow vss sg13_lv_nmos w=2u l=0.13u ng=2 $ keeps the tail up with modin low
xmswallow_tail1 tail_swallow clkp foot vss sg13_lv_nmos w=2.2u l=0.13u ng=2 $ 120 uA while clk high
xmswallow_hold1 modout modout_n tail_swallow_hold vss sg13_lv_nmos w=2u l=0.13u ng=2 $ hold pair
xmswallow_hold2 modout_n modout tail_swallow_hold vss sg13_lv_nmos w=2u l=0.13u ng=2 $ hold pair
xmswallow_tail2 tail_swallow_hold clkn foot vss sg13_lv_nmos w=2.2u l=0.13u ng=2 $ 120 uA while clk low
cwmodout modout vss 3f $ route to the next-state latch
cwmodout_n modout_n vss 3f $ route to the next-state latch
.ends div23_cml
