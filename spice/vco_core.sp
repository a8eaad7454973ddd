.subckt vco_core vdd vss en ibias p n

* cross-coupled pairs
* 0.13u is the phase-noise optimum of the length sweep (make lopt, doc/lopt.csv): longer devices
* at this W/L add capacitance and raise the dc term of the ISF, which lets tail noise in
* nmos pair, 11 mS each at balance
xn1 p n tail vss sg13_lv_nmos w=64u l=0.13u ng=32
xn2 n p tail vss sg13_lv_nmos w=64u l=0.13u ng=32
* pmos pair, 17 mS each; the width lifts the tank common mode to about 0.78 V for the varactor
xp1 p n vdd vdd sg13_lv_pmos w=384u l=0.13u ng=96
xp2 n p vdd vdd sg13_lv_pmos w=384u l=0.13u ng=96

* tail mirror
* 50 uA reference
xdiode ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2
* 2.75 mA tail, 55x the reference
xtail tail tail_gate vss vss sg13_lv_nmos w=220u l=0.5u ng=110

* enable
xinv enb en vdd vss sg13g2_inv_1
* Start-up couples about 12 mV into the tail gate, which must recover within a few ns because
* the tuning counts start 10 ns after the kick. A wide pass switch and no filter capacitor give
* a time constant near 3 ns (9 ns with a 1u switch and 600 fF). The gate's own 1 pF still filters at 2f.
xpass ibias en tail_gate vss sg13_lv_nmos w=8u l=0.13u ng=4
* holds the tail off with en low
xoff tail_gate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* wiring of the pairs
cwp p vss 8f
cwn n vss 8f
cwtail tail vss 5f
.ends
