.subckt vco vdd vss en ibias ibuf vtune b0 b1 b2 b3 outp outn clk
xcore vdd vss en ibias p n vco_core
xtank vss vtune b0 b1 b2 b3 b0b b1b b2b b3b p n tank
xcoil p n vss coil
xbuf vdd vss en ibuf p n outp outn clk vco_buf

* band complements
* Each drives the bias resistors of its bit's off copies. It is gated by en, so that standby draws nothing through them.
xinvert0 b0n b0 vdd vss sg13g2_inv_1
xinvert1 b1n b1 vdd vss sg13g2_inv_1
xinvert2 b2n b2 vdd vss sg13g2_inv_1
xinvert3 b3n b3 vdd vss sg13g2_inv_1
xgate0 b0b b0n en vdd vss sg13g2_and2_2 $ under 10 mV at bit 0's 19 uA
xgate1 b1b b1n en vdd vss sg13g2_and2_2
xgate2 b2b b2n en vdd vss sg13g2_and2_2
xgate3 b3b b3n en vdd vss sg13g2_and2_2 $ bit 3's 8 copies draw 76 uA
.ends
