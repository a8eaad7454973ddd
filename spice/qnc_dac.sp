.subckt qnc_dac vdd vss en ibias code0 code1 code2 code3 q0 q1 q2 q3 q4 q5 window out

* enable and code select
xenable_b enable_b en vdd vss sg13g2_inv_1
xselect0_b off0 en code0 vdd vss sg13g2_nand2_1
xselect1_b off1 en code1 vdd vss sg13g2_nand2_1
xselect2_b off2 en code2 vdd vss sg13g2_nand2_1
xselect3_b off3 en code3 vdd vss sg13g2_nand2_1
xselect0 on0 off0 vdd vss sg13g2_inv_1
xselect1 on1 off1 vdd vss sg13g2_inv_1
xselect2 on2 off2 vdd vss sg13g2_inv_1
xselect3 on3 off3 vdd vss sg13g2_inv_1

* sign and magnitude
* a negative q selects the sink bits of its complement and the extra sink unit, which adds the one
xsign_b sign_b q5 vdd vss sg13g2_inv_1
xsign sign sign_b vdd vss sg13g2_inv_1
xbit0_b bit0_b q0 vdd vss sg13g2_inv_1
xbit1_b bit1_b q1 vdd vss sg13g2_inv_1
xbit2_b bit2_b q2 vdd vss sg13g2_inv_1
xbit3_b bit3_b q3 vdd vss sg13g2_inv_1
xbit4_b bit4_b q4 vdd vss sg13g2_inv_1
xsource0 source_on0 q5 bit0_b vdd vss sg13g2_nor2_1
xsource1 source_on1 q5 bit1_b vdd vss sg13g2_nor2_1
xsource2 source_on2 q5 bit2_b vdd vss sg13g2_nor2_1
xsource3 source_on3 q5 bit3_b vdd vss sg13g2_nor2_1
xsource4 source_on4 q5 bit4_b vdd vss sg13g2_nor2_1
xsource0_b source_off0 source_on0 vdd vss sg13g2_inv_1
xsource1_b source_off1 source_on1 vdd vss sg13g2_inv_1
xsource2_b source_off2 source_on2 vdd vss sg13g2_inv_1
xsource3_b source_off3 source_on3 vdd vss sg13g2_inv_1
xsource4_b source_off4 source_on4 vdd vss sg13g2_inv_1
xsink0 sink_on0 sign_b q0 vdd vss sg13g2_nor2_1
xsink1 sink_on1 sign_b q1 vdd vss sg13g2_nor2_1
xsink2 sink_on2 sign_b q2 vdd vss sg13g2_nor2_1
xsink3 sink_on3 sign_b q3 vdd vss sg13g2_nor2_1
xsink4 sink_on4 sign_b q4 vdd vss sg13g2_nor2_1
xsink0_b sink_off0 sink_on0 vdd vss sg13g2_inv_1
xsink1_b sink_off1 sink_on1 vdd vss sg13g2_inv_1
xsink2_b sink_off2 sink_on2 vdd vss sg13g2_inv_1
xsink3_b sink_off3 sink_on3 vdd vss sg13g2_inv_1
xsink4_b sink_off4 sink_on4 vdd vss sg13g2_inv_1

* reference
xmref_top ibias ibias bias_n0 vss sg13_lv_nmos w=18u l=1u ng=36 $ stacked diode makes the cascode gate, sized as xmref
xmref bias_n0 bias_n0 vss vss sg13_lv_nmos w=18u l=1u ng=36 $ 10 uA in 36 fingers of the pump's 0.5u/1u down unit, half its finger current
xmref_off bias_n0 enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pulls the line down in standby
xmref_top_off ibias enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as xmref_off

* code copy
* the copy takes (16 + code) fingers at half the pump's finger current, an eighth of the pump's current
xmcopy_base copy_base bias_n0 vss vss sg13_lv_nmos w=8u l=1u ng=16 $ the pump's 16 Iu base, one finger for its four
xmcopy0 copy0 bias_n0 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ code bit 0
xmcopy1 copy1 bias_n0 vss vss sg13_lv_nmos w=1u l=1u ng=2 $ code bit 1
xmcopy2 copy2 bias_n0 vss vss sg13_lv_nmos w=2u l=1u ng=4 $ code bit 2
xmcopy3 copy3 bias_n0 vss vss sg13_lv_nmos w=4u l=1u ng=8 $ code bit 3
xmcopy_sw_base copy_sum en copy_base vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drain switch, a few mV at 13 uA
xmcopy_sw0 copy_sum on0 copy0 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same drop as the base switch
xmcopy_sw1 copy_sum on1 copy1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xmcopy_sw2 copy_sum on2 copy2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xmcopy_sw3 copy_sum on3 copy3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xmcopy_cascode line_p ibias copy_sum vss sg13_lv_nmos w=12u l=1u ng=24 $ holds the copy at the diode's vds, as the top diode
xmline_p line_p line_p vdd vdd sg13_lv_pmos w=24u l=1u ng=32 $ 32 fingers of the pump's 0.75u/1u up unit, two to an lsb
xmline_p_off line_p en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ pulls the line up in standby

* sink line
* the sink units work at out's voltage, where their drain conductance would lift them 16% over a diode at its own vgs,
* so the sink line is servoed as the pump's down line is, until a replica with its drain held at out takes the copy
xmsink_copy sink_ref line_p vdd vdd sg13_lv_pmos w=24u l=1u ng=32 $ 16 lsb into the replica
xmsink_ref sink_ref line_n vss vss sg13_lv_nmos w=16u l=1u ng=32 $ 32 fingers of the pump's down unit, two to an lsb
xmline_n_off line_n enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pulls the line down in standby

* window pair
* the always-on pass gate stands in for one inverter delay, so that window and its complement cross together
xmwi_n1 window_i window window_s vss sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the window pin
xmwi_n2 window_s en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as the window leg
xmwi_p1 window_i window vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ light load on the window pin
xmwi_p2 window_i en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ same as the window leg
xmwa_n window_a window_i vss vss sg13_lv_nmos w=0.38u l=0.13u ng=1 $ weak pull-down aligns the falling crossings
xmwa_p window_a window_i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ copy of the first stage
xmwp_n window_i vdd window_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sized to the delay of xmwa_n and xmwa_p
xmwp_p window_i vss window_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sized to the delay of xmwa_n and xmwa_p
xmwb_n window_b window_a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ eleven steering gates on each line
xmwb_p window_b window_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ eleven steering gates on each line
xmw_n window_on window_p vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ eleven steering gates on each line
xmw_p window_on window_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ eleven steering gates on each line

* source units
xmsource0 source0 line_p vdd vdd sg13_lv_pmos w=1.5u l=1u ng=2 $ 1 lsb
xmsource1 source1 line_p vdd vdd sg13_lv_pmos w=3u l=1u ng=4 $ 2 lsb
xmsource2 source2 line_p vdd vdd sg13_lv_pmos w=6u l=1u ng=8 $ 4 lsb
xmsource3 source3 line_p vdd vdd sg13_lv_pmos w=12u l=1u ng=16 $ 8 lsb
xmsource4 source4 line_p vdd vdd sg13_lv_pmos w=24u l=1u ng=32 $ 16 lsb

* sink units
xmsink0 sink0 line_n vss vss sg13_lv_nmos w=1u l=1u ng=2 $ 1 lsb
xmsink1 sink1 line_n vss vss sg13_lv_nmos w=2u l=1u ng=4 $ 2 lsb
xmsink2 sink2 line_n vss vss sg13_lv_nmos w=4u l=1u ng=8 $ 4 lsb
xmsink3 sink3 line_n vss vss sg13_lv_nmos w=8u l=1u ng=16 $ 8 lsb
xmsink4 sink4 line_n vss vss sg13_lv_nmos w=16u l=1u ng=32 $ 16 lsb
xmsink_extra sink_extra line_n vss vss sg13_lv_nmos w=1u l=1u ng=2 $ 1 lsb, the two's complement one

* source steering gates
* the out gate is a nand of window and select, whose series pull-down turns the switch on fast and whose pull-up releases it slowly
* the dump gate is a nor of the complements, whose single pull-down is as fast and whose series pull-up is as slow
* so each unit makes before it breaks, and both hand-overs are timed by the fast edge of the window pair
xmsource0_out_n1 source0_out window_on source0_out_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series pair, as fast as one 0.5u
xmsource0_out_n2 source0_out_mid source_on0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static select, same as its partner
xmsource0_out_p1 source0_out window_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ slow release, short overlap
xmsource0_out_p2 source0_out source_on0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static select, same as its partner
xmsource0_dump_n1 source0_dump window_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ fast turn-on
xmsource0_dump_n2 source0_dump source_off0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static select, same as its partner
xmsource0_dump_p1 source0_dump window_b source0_dump_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ series pair, as slow as xmsource0_out_p1
xmsource0_dump_p2 source0_dump_mid source_off0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, same as its partner

xmsource1_out_n1 source1_out window_on source1_out_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsource1_out_n2 source1_out_mid source_on1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsource1_out_p1 source1_out window_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsource1_out_p2 source1_out source_on1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsource1_dump_n1 source1_dump window_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsource1_dump_n2 source1_dump source_off1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsource1_dump_p1 source1_dump window_b source1_dump_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsource1_dump_p2 source1_dump_mid source_off1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

xmsource2_out_n1 source2_out window_on source2_out_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsource2_out_n2 source2_out_mid source_on2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsource2_out_p1 source2_out window_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsource2_out_p2 source2_out source_on2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsource2_dump_n1 source2_dump window_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsource2_dump_n2 source2_dump source_off2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsource2_dump_p1 source2_dump window_b source2_dump_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsource2_dump_p2 source2_dump_mid source_off2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

xmsource3_out_n1 source3_out window_on source3_out_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsource3_out_n2 source3_out_mid source_on3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsource3_out_p1 source3_out window_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsource3_out_p2 source3_out source_on3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsource3_dump_n1 source3_dump window_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsource3_dump_n2 source3_dump source_off3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsource3_dump_p1 source3_dump window_b source3_dump_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsource3_dump_p2 source3_dump_mid source_off3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

xmsource4_out_n1 source4_out window_on source4_out_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsource4_out_n2 source4_out_mid source_on4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsource4_out_p1 source4_out window_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsource4_out_p2 source4_out source_on4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsource4_dump_n1 source4_dump window_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsource4_dump_n2 source4_dump source_off4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsource4_dump_p1 source4_dump window_b source4_dump_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsource4_dump_p2 source4_dump_mid source_off4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* sink steering gates
* the same with the strong and weak sides exchanged, since the switches are nmos
xmsink0_out_p1 sink0_out window_b sink0_out_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ series pair, as fast as one 1u
xmsink0_out_p2 sink0_out_mid sink_off0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static select, same as its partner
xmsink0_out_n1 sink0_out window_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 $ slow release, short overlap
xmsink0_out_n2 sink0_out sink_off0 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 $ static select, same as its partner
xmsink0_dump_p1 sink0_dump window_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ fast turn-on
xmsink0_dump_p2 sink0_dump sink_on0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, same as its partner
xmsink0_dump_n1 sink0_dump window_on sink0_dump_mid vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ series pair, as slow as xmsink0_out_n1
xmsink0_dump_n2 sink0_dump_mid sink_on0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ static select, same as its partner

xmsink1_out_p1 sink1_out window_b sink1_out_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsink1_out_p2 sink1_out_mid sink_off1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsink1_out_n1 sink1_out window_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmsink1_out_n2 sink1_out sink_off1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmsink1_dump_p1 sink1_dump window_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsink1_dump_p2 sink1_dump sink_on1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsink1_dump_n1 sink1_dump window_on sink1_dump_mid vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmsink1_dump_n2 sink1_dump_mid sink_on1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

xmsink2_out_p1 sink2_out window_b sink2_out_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsink2_out_p2 sink2_out_mid sink_off2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsink2_out_n1 sink2_out window_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmsink2_out_n2 sink2_out sink_off2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmsink2_dump_p1 sink2_dump window_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsink2_dump_p2 sink2_dump sink_on2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsink2_dump_n1 sink2_dump window_on sink2_dump_mid vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmsink2_dump_n2 sink2_dump_mid sink_on2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

xmsink3_out_p1 sink3_out window_b sink3_out_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsink3_out_p2 sink3_out_mid sink_off3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsink3_out_n1 sink3_out window_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmsink3_out_n2 sink3_out sink_off3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmsink3_dump_p1 sink3_dump window_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsink3_dump_p2 sink3_dump sink_on3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsink3_dump_n1 sink3_dump window_on sink3_dump_mid vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmsink3_dump_n2 sink3_dump_mid sink_on3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

xmsink4_out_p1 sink4_out window_b sink4_out_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsink4_out_p2 sink4_out_mid sink_off4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsink4_out_n1 sink4_out window_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmsink4_out_n2 sink4_out sink_off4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmsink4_dump_p1 sink4_dump window_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsink4_dump_p2 sink4_dump sink_on4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsink4_dump_n1 sink4_dump window_on sink4_dump_mid vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmsink4_dump_n2 sink4_dump_mid sink_on4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

xmsink_extra_out_p1 sink_extra_out window_b sink_extra_out_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsink_extra_out_p2 sink_extra_out_mid sign_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsink_extra_out_n1 sink_extra_out window_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmsink_extra_out_n2 sink_extra_out sign_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmsink_extra_dump_p1 sink_extra_dump window_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsink_extra_dump_p2 sink_extra_dump sign vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsink_extra_dump_n1 sink_extra_dump window_on sink_extra_dump_mid vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmsink_extra_dump_n2 sink_extra_dump_mid sign vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* steering switches
* widths follow the bit weight, so every switch drops the same few tens of mV and the out and dump sides stay alike
xmsw_source0_out out source0_out source0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ narrow, keeps the overlap path weak
xmsw_source0_dump dump source0_dump source0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ same as the out switch
xmsw_source1_out out source1_out source1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmsw_source1_dump dump source1_dump source1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmsw_source2_out out source2_out source2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmsw_source2_dump dump source2_dump source2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmsw_source3_out out source3_out source3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
xmsw_source3_dump dump source3_dump source3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
xmsw_source4_out out source4_out source4 vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
xmsw_source4_dump dump source4_dump source4 vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
xmsw_sink0_out out sink0_out sink0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ narrow, keeps the overlap path weak
xmsw_sink0_dump dump sink0_dump sink0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ same as the out switch
xmsw_sink1_out out sink1_out sink1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmsw_sink1_dump dump sink1_dump sink1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmsw_sink2_out out sink2_out sink2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmsw_sink2_dump dump sink2_dump sink2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmsw_sink3_out out sink3_out sink3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmsw_sink3_dump dump sink3_dump sink3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmsw_sink4_out out sink4_out sink4 vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xmsw_sink4_dump dump sink4_dump sink4 vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xmsw_sink_extra_out out sink_extra_out sink_extra vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmsw_sink_extra_dump dump sink_extra_dump sink_extra vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* amplifier tails
xmtail_n1 amp_tail_n1 bias_n0 vss vss sg13_lv_nmos w=6u l=1u ng=12 $ 5 uA
xmtail_p1 amp_tail_p1 line_p vdd vdd sg13_lv_pmos w=12u l=1u ng=16 $ 8 lsb, 3.3 to 6.5 uA with the code
xmtail_n2 amp_tail_n2 bias_n0 vss vss sg13_lv_nmos w=6u l=1u ng=12 $ 5 uA
xmtail_p2 amp_tail_p2 line_p vdd vdd sg13_lv_pmos w=12u l=1u ng=16 $ 8 lsb

* dump buffer
* the pump's replica amplifier at half its current; the dump follows out so that a unit's node does not jump when it is steered
xma1_in_n1 load_p1a out amp_tail_n1 vss sg13_lv_nmos w=4u l=1u ng=2 $ weak inversion at 2.5 uA
xma1_in_n2 load_p1b dump amp_tail_n1 vss sg13_lv_nmos w=4u l=1u ng=2 $ matched to its partner
xma1_in_p1 load_n1a out amp_tail_p1 vdd sg13_lv_pmos w=8u l=1u ng=4 $ weak inversion at 2.5 uA
xma1_in_p2 load_n1b dump amp_tail_p1 vdd sg13_lv_pmos w=8u l=1u ng=4 $ matched to its partner
xma1_load_pa load_p1a load_p1a vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ short, keeps the mirror pole high
xma1_load_pb load_p1b load_p1b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ matched to its partner
xma1_load_na load_n1a load_n1a vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ short, keeps the mirror pole high
xma1_load_nb load_n1b load_n1b vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ matched to its partner
xma1_fold_n load_p1a load_n1b vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ adds the p pair into the top mirror
xma1_fold_p load_n1a load_p1b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ adds the n pair into the bottom mirror
xma1_out_p dump load_p1a vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ 4x, the units' imbalance is at most 32 lsb
xma1_out_n dump load_n1a vss vss sg13_lv_nmos w=4u l=0.5u ng=4 $ 4x
xcdump dump vss cap_cmim w=36.5u l=36.5u $ 2 pF, holds the dump within about 28 mV over a full-scale window

* sink line amplifier
* the pump's match amplifier, with its inputs on the replica and out
xma2_in_n1 load_p2a sink_ref amp_tail_n2 vss sg13_lv_nmos w=4u l=1u ng=2 $ weak inversion at 2.5 uA
xma2_in_n2 load_p2b out amp_tail_n2 vss sg13_lv_nmos w=4u l=1u ng=2 $ matched to its partner
xma2_in_p1 load_n2a sink_ref amp_tail_p2 vdd sg13_lv_pmos w=8u l=1u ng=4 $ weak inversion at 2.5 uA
xma2_in_p2 load_n2b out amp_tail_p2 vdd sg13_lv_pmos w=8u l=1u ng=4 $ matched to its partner
xma2_load_pa load_p2a load_p2a vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ long, low offset, as in the pump
xma2_load_pb load_p2b load_p2b vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xma2_load_na load_n2a load_n2a vss vss sg13_lv_nmos w=1u l=1u ng=1 $ long, low offset, as in the pump
xma2_load_nb load_n2b load_n2b vss vss sg13_lv_nmos w=1u l=1u ng=1
xma2_fold_n load_p2a load_n2b vss vss sg13_lv_nmos w=1u l=1u ng=1 $ adds the p pair into the top mirror
xma2_fold_p load_n2a load_p2b vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ adds the n pair into the bottom mirror
xma2_out_p line_n load_p2a vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ 1x, drives only gates
xma2_out_n line_n load_n2a vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 1x

* sink loop compensation
* the replica's drain is a high-impedance node, so the loop is split with a miller capacitor
* across the replica; the series resistor moves its zero into the left half plane.
xcsink line_n sink_zero cap_cmim w=26u l=26u $ 1 pF
xrsink sink_zero sink_ref vss rppd w=1u l=29u $ 8 kohm, above 1/gm of the replica

* wire loads
cw1 out vss 5f $ switch rows to the pump's output
cw2 dump vss 5f
cw3 line_p vss 15f $ gate line along the source row
cw4 line_n vss 15f $ gate line along the sink row
cw7 sink_ref vss 5f $ replica to the amplifier
cw5 window_on vss 10f $ across the steering gates
cw6 window_b vss 10f $ across the steering gates

.ends qnc_dac
