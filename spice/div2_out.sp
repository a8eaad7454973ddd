.subckt div2_out vdd vss en in clk_out

* gated clock, held high while en is low
xm1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm2 enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm3 clock in ng1 vss sg13_lv_nmos w=2u l=0.13u ng=1  ; light load on the oscillator buffer
xm4 ng1 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm5 clock in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm6 clock en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* tspc toggle flip-flop, state flips on each rising clock
* state rises a stage later than it falls, so the pull-up is strong and the pull-down weak to hold the duty cycle near 50%
xm7 ps1 state vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; p latch, open while clock is low
xm8 first clock ps1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm9 first state vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm10 second clock vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; precharge stage
xm11 second first ns2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1  ; fast evaluate, first half of the late edge
xm12 ns2 clock vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xm13 state second vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1  ; strong rise
xm14 state clock ns3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; weaker fall
xm15 ns3 second vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* reset, first low and second high so state is driven low
xm16 first enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm17 second en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* buffer into the clock tree, taper about 3.5
xm18 b1 state vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; small load on the dynamic state node
xm19 b1 state vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm20 b2 b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xm21 b2 b1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm22 b3 b2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xm23 b3 b2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8
xm24 clk_out b3 vss vss sg13_lv_nmos w=20u l=0.13u ng=10  ; 0.3 pf with 60 to 70 ps edges at typical
xm25 clk_out b3 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20

* wiring
cw1 clock vss 1f
cw2 b3 vss 3f  ; run to the output stage
cw3 clk_out vss 5f
.ends
