.subckt vco vdd vss en ibias ibuf vtune b0 b1 b2 b3 outp outn clk
xcore vdd vss en ibias p n vco_core
* band bits' complements for the bank's bias resistors
xband0b b0b b0 vdd vss sg13g2_inv_1
xband1b b1b b1 vdd vss sg13g2_inv_1
xband2b b2b b2 vdd vss sg13g2_inv_1
xband3b b3b b3 vdd vss sg13g2_inv_1
xtank vss vtune b0 b1 b2 b3 b0b b1b b2b b3b p n tank
xcoil p n vss coil
xbuf vdd vss en ibuf p n outp outn clk vco_buf
.ends
