.subckt cp vdd vss en up upb dn dnb ibias icp0 icp1 icp2 icp3 out

* code select
xselect_base enable_b en vdd vss sg13g2_inv_1
xselect0_b off0 en icp0 vdd vss sg13g2_nand2_1
xselect1_b off1 en icp1 vdd vss sg13g2_nand2_1
xselect2_b off2 en icp2 vdd vss sg13g2_nand2_1
xselect3_b off3 en icp3 vdd vss sg13g2_nand2_1
xselect0 on0 off0 vdd vss sg13g2_inv_1
xselect1 on1 off1 vdd vss sg13g2_inv_1
xselect2 on2 off2 vdd vss sg13g2_inv_1
xselect3 on3 off3 vdd vss sg13g2_inv_1

* reference
xmref_top ibias ibias bias_n0 vss sg13_lv_nmos w=9u l=1u ng=18 $ stacked diode makes the cascode gate
xmref bias_n0 bias_n0 vss vss sg13_lv_nmos w=9u l=1u ng=18 $ 10 uA in eighteen fingers of the 0.5u/1u down unit, so Iu is 2.22 uA
xmref_off bias_n0 enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmref_top_off ibias enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpbias_sink bias_p_cascode bias_n0 vss vss sg13_lv_nmos w=8u l=1u ng=16 $ 13.3 uA, one down unit for each up unit of xmpbias
xmpbias_cascode bias_p ibias bias_p_cascode vss sg13_lv_nmos w=8u l=1u ng=16 $ holds the sink at the diode's vds
xmpbias bias_p bias_p vdd vdd sg13_lv_pmos w=12u l=1u ng=16 $ sixteen fingers of the 0.75u/1u up unit
xmpbias_off bias_p en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* up gate lines
* the pass gates are wide because each line carries a large gate array that must settle soon after enable
xmgpb_n bias_p en up_gate_base vss sg13_lv_nmos w=1u l=0.13u ng=1
xmgpb_p bias_p enable_b up_gate_base vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmgpb_off up_gate_base en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmgp0_n bias_p on0 up_gate0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmgp0_p bias_p off0 up_gate0 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmgp0_off up_gate0 on0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmgp1_n bias_p on1 up_gate1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmgp1_p bias_p off1 up_gate1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmgp1_off up_gate1 on1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmgp2_n bias_p on2 up_gate2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmgp2_p bias_p off2 up_gate2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmgp2_off up_gate2 on2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmgp3_n bias_p on3 up_gate3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmgp3_p bias_p off3 up_gate3 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmgp3_off up_gate3 on3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* down gate lines
xmgnb_n bias_n en dn_gate_base vss sg13_lv_nmos w=4u l=0.13u ng=2
xmgnb_p bias_n enable_b dn_gate_base vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmgnb_off dn_gate_base enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgn0_n bias_n on0 dn_gate0 vss sg13_lv_nmos w=4u l=0.13u ng=2
xmgn0_p bias_n off0 dn_gate0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmgn0_off dn_gate0 off0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgn1_n bias_n on1 dn_gate1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xmgn1_p bias_n off1 dn_gate1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmgn1_off dn_gate1 off1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgn2_n bias_n on2 dn_gate2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xmgn2_p bias_n off2 dn_gate2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmgn2_off dn_gate2 off2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgn3_n bias_n on3 dn_gate3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xmgn3_p bias_n off3 dn_gate3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmgn3_off dn_gate3 off3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* up sources
xmup_base source_up up_gate_base vdd vdd sg13_lv_pmos w=48u l=1u ng=64 $ 16 Iu, four 0.56 uA fingers an Iu
xmup0 source_up up_gate0 vdd vdd sg13_lv_pmos w=3u l=1u ng=4 $ 1 Iu
xmup1 source_up up_gate1 vdd vdd sg13_lv_pmos w=6u l=1u ng=8 $ 2 Iu
xmup2 source_up up_gate2 vdd vdd sg13_lv_pmos w=12u l=1u ng=16 $ 4 Iu
xmup3 source_up up_gate3 vdd vdd sg13_lv_pmos w=24u l=1u ng=32 $ 8 Iu

* down sinks
xmdn_base sink_dn dn_gate_base vss vss sg13_lv_nmos w=32u l=1u ng=64 $ 16 Iu, four 0.56 uA fingers an Iu
xmdn0 sink_dn dn_gate0 vss vss sg13_lv_nmos w=2u l=1u ng=4 $ 1 Iu
xmdn1 sink_dn dn_gate1 vss vss sg13_lv_nmos w=4u l=1u ng=8 $ 2 Iu
xmdn2 sink_dn dn_gate2 vss vss sg13_lv_nmos w=8u l=1u ng=16 $ 4 Iu
xmdn3 sink_dn dn_gate3 vss vss sg13_lv_nmos w=16u l=1u ng=32 $ 8 Iu

* switch drivers
* each driver turns its switch on fast and off slowly, so a pair makes before it breaks.
* a gap between the two would let the source node run away and dump its charge into out.
xmdrv_up_out_p gate_up_out up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ slow release
xmdrv_up_out_n gate_up_out up vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fast turn-on
xmdrv_up_rep_p gate_up_rep upb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ slow release
xmdrv_up_rep_n gate_up_rep upb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fast turn-on
xmdrv_dn_out_p gate_dn_out dnb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ fast turn-on
xmdrv_dn_out_n gate_dn_out dnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ slow release
xmdrv_dn_rep_p gate_dn_rep dn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ fast turn-on
xmdrv_dn_rep_n gate_dn_rep dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ slow release

* steering switches
xmsw_up_out out gate_up_out source_up vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ under 20 mV at 104 uA
xmsw_up_rep rep gate_up_rep source_up vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ same as the out switch
xmsw_dn_out out gate_dn_out sink_dn vss sg13_lv_nmos w=4u l=0.13u ng=2 $ under 20 mV at 104 uA
xmsw_dn_rep rep gate_dn_rep sink_dn vss sg13_lv_nmos w=4u l=0.13u ng=2 $ same as the out switch

* replica branch
xmcopy_up_base copy_up up_gate_base vdd vdd sg13_lv_pmos w=12u l=1u ng=16 $ quarter of each up segment
xmcopy_up0 copy_up up_gate0 vdd vdd sg13_lv_pmos w=0.75u l=1u ng=1
xmcopy_up1 copy_up up_gate1 vdd vdd sg13_lv_pmos w=1.5u l=1u ng=2
xmcopy_up2 copy_up up_gate2 vdd vdd sg13_lv_pmos w=3u l=1u ng=4
xmcopy_up3 copy_up up_gate3 vdd vdd sg13_lv_pmos w=6u l=1u ng=8
xmcopy_sw_up match vss copy_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ quarter of the up switch, always on
xmcopy_sw_dn match vdd copy_dn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ quarter of the down switch, always on
xmcopy_dn_base copy_dn dn_gate_base vss vss sg13_lv_nmos w=8u l=1u ng=16 $ quarter of each down segment
xmcopy_dn0 copy_dn dn_gate0 vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xmcopy_dn1 copy_dn dn_gate1 vss vss sg13_lv_nmos w=1u l=1u ng=2
xmcopy_dn2 copy_dn dn_gate2 vss vss sg13_lv_nmos w=2u l=1u ng=4
xmcopy_dn3 copy_dn dn_gate3 vss vss sg13_lv_nmos w=4u l=1u ng=8

* amplifier tails
xmtail_n1 amp_tail_n1 bias_n0 vss vss sg13_lv_nmos w=6u l=1u ng=12 $ 10 uA
xmtail_p1 amp_tail_p1 bias_p vdd vdd sg13_lv_pmos w=9u l=1u ng=12 $ 10 uA
xmtail_n2 amp_tail_n2 bias_n0 vss vss sg13_lv_nmos w=6u l=1u ng=12 $ 10 uA
xmtail_p2 amp_tail_p2 bias_p vdd vdd sg13_lv_pmos w=9u l=1u ng=12 $ 10 uA

* rep buffer
* both amplifiers take complementary input pairs, because the window comes within 0.25 V of ground and 0.29 V of a 1.14 V supply
xma1_in_n1 load_p1a out amp_tail_n1 vss sg13_lv_nmos w=4u l=1u ng=2 $ weak inversion at 5 uA
xma1_in_n2 load_p1b rep amp_tail_n1 vss sg13_lv_nmos w=4u l=1u ng=2
xma1_in_p1 load_n1a out amp_tail_p1 vdd sg13_lv_pmos w=8u l=1u ng=4 $ weak inversion at 5 uA
xma1_in_p2 load_n1b rep amp_tail_p1 vdd sg13_lv_pmos w=8u l=1u ng=4
xma1_load_pa load_p1a load_p1a vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ short, keeps the mirror pole high
xma1_load_pb load_p1b load_p1b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xma1_load_na load_n1a load_n1a vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ short, keeps the mirror pole high
xma1_load_nb load_n1b load_n1b vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xma1_fold_n load_p1a load_n1b vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ adds the p pair into the top mirror
xma1_fold_p load_n1a load_p1b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ adds the n pair into the bottom mirror
xma1_out_p rep load_p1a vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 $ 8x, 53 to 104 uA peak
xma1_out_n rep load_n1a vss vss sg13_lv_nmos w=8u l=0.5u ng=8 $ 8x
xcrep rep vss cap_cmim w=45u l=45u $ 3 pF, dominant pole and charge store through a pulse

* match amplifier
xma2_in_n1 load_p2a match amp_tail_n2 vss sg13_lv_nmos w=4u l=1u ng=2 $ weak inversion at 5 uA
xma2_in_n2 load_p2b out amp_tail_n2 vss sg13_lv_nmos w=4u l=1u ng=2
xma2_in_p1 load_n2a match amp_tail_p2 vdd sg13_lv_pmos w=8u l=1u ng=4 $ weak inversion at 5 uA
xma2_in_p2 load_n2b out amp_tail_p2 vdd sg13_lv_pmos w=8u l=1u ng=4
xma2_load_pa load_p2a load_p2a vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xma2_load_pb load_p2b load_p2b vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xma2_load_na load_n2a load_n2a vss vss sg13_lv_nmos w=1u l=1u ng=1
xma2_load_nb load_n2b load_n2b vss vss sg13_lv_nmos w=1u l=1u ng=1
xma2_fold_n load_p2a load_n2b vss vss sg13_lv_nmos w=1u l=1u ng=1
xma2_fold_p load_n2a load_p2b vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xma2_out_p bias_n load_p2a vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ 1x, drives only gates
xma2_out_n bias_n load_n2a vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 1x
xma2_off bias_n enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* match loop compensation
* the replica midpoint is a high-impedance node, so the loop is split with a miller capacitor
* across the replica sink; the series resistor moves its zero into the left half plane.
xcmatch bias_n match_zero cap_cmim w=26u l=26u $ 1 pF
xrmatch match_zero match vss rppd w=1u l=29u $ 8 kohm, above 1/gm of the replica sink

* wire loads
cw1 out vss 10f $ switch pair to the cell edge
cw2 rep vss 10f
cw3 source_up vss 20f $ across the up array
cw4 sink_dn vss 20f $ across the down array
cw5 bias_n vss 15f
cw6 match vss 5f

.ends cp
