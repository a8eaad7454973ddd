.subckt pfd vdd vss rst ref div up upb dn dnb

* phase flip-flops
xffup qup qupn ref vdd resetb vdd vss sg13g2_dfrbp_1
xffdn qdn qdnn div vdd resetb vdd vss sg13g2_dfrbp_1

* reset path
* the and is taken through separate inverters so that its miller kick, which depends on the other side's state, stays off the q nodes that time up and dn
xsenseup qupr qup vdd vss sg13g2_inv_1
xsensedn qdnr qdn vdd vss sg13g2_inv_1
xboth both qupr qdnr vdd vss sg13g2_nor2_1
xdelay bothd both vdd vss sg13g2_dlygate4sd2_1 $ about 175 ps at tt, holds both pump halves fully on
xreset resetb rst bothd vdd vss sg13g2_nor2_1

* up outputs
* the always-on pass gate stands in for one inverter delay, so that up and upb cross together
xm1 upi qup vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on q
xm2 upi qup vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ light load on q
xm3 upa upi vss vss sg13_lv_nmos w=0.38u l=0.13u ng=1 $ weak pull-down aligns the falling crossings
xm4 upa upi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ copy of the first stage
xm5 upi vdd upp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sized to the delay of xm3 and xm4
xm6 upi vss upp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sized to the delay of xm3 and xm4
xm7 upb upa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 20 ps edges into a switch gate and wire
xm8 upb upa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 20 ps edges into a switch gate and wire
xm9 up upp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 20 ps edges into a switch gate and wire
xm10 up upp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 20 ps edges into a switch gate and wire

* dn outputs
xm11 dni qdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on q
xm12 dni qdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ light load on q
xm13 dna dni vss vss sg13_lv_nmos w=0.38u l=0.13u ng=1 $ weak pull-down aligns the falling crossings
xm14 dna dni vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ copy of the first stage
xm15 dni vdd dnp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sized to the delay of xm13 and xm14
xm16 dni vss dnp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sized to the delay of xm13 and xm14
xm17 dnb dna vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 20 ps edges into a switch gate and wire
xm18 dnb dna vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 20 ps edges into a switch gate and wire
xm19 dn dnp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 20 ps edges into a switch gate and wire
xm20 dn dnp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 20 ps edges into a switch gate and wire

cw1 up vss 2f $ route to the pump
cw2 upb vss 2f $ route to the pump
cw3 dn vss 2f $ route to the pump
cw4 dnb vss 2f $ route to the pump

.ends pfd
