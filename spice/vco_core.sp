.subckt vco_core vdd vss en ibias p n

* cross-coupled pairs
* 0.13u is kept: at constant frequency and tail current no longer length is better by more than
* 0.1 dB (make lopt, doc/lopt.csv), and the longest ones push the tail into triode
* nmos pair, 11 mS each at balance
xn1 p n tail vss sg13_lv_nmos w=64u l=0.13u ng=32
xn2 n p tail vss sg13_lv_nmos w=64u l=0.13u ng=32
* pmos pair; the width lifts the tank common mode to about 0.82 V for the varactor
* (0.79 V at 384u), and its capacitance takes the place of a fixed pair across the tank
xp1 p n vdd vdd sg13_lv_pmos w=768u l=0.13u ng=192
xp2 n p vdd vdd sg13_lv_pmos w=768u l=0.13u ng=192

* tail mirror
* 0.25u keeps the tail gate near 0.3 pF, so the step that start-up couples into it dies in about 1 ns.
* 50 uA reference
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.25u ng=2
* 2.75 mA tail; 60.5x the reference in width, since its drain sits 0.23 V below the diode's
xtail tail tail_gate vss vss sg13_lv_nmos w=121u l=0.25u ng=121

* enable
xinv enb en vdd vss sg13g2_inv_1
* The tail gate must recover from start-up within a few ns, because the tuning counts start 6.5 ns
* after the kick. A wide pass switch and no filter capacitor keep its time constant short
* (9 ns with a 1u switch, 600 fF and a 0.5u tail). The tail's own gate capacitance still filters at 2f.
xpass ibias en tail_gate vss sg13_lv_nmos w=8u l=0.13u ng=4
* holds the tail off with en low
xoff tail_gate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* wiring of the pairs
cwp p vss 8f
cwn n vss 8f
cwtail tail vss 5f
.ends
