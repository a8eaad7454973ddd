.subckt vco vdd vss en ibias ibuf vtune b0 b1 b2 b3 outp outn clk
xcore vdd vss en ibias p n vco_core
xtank vss vtune b0 b1 b2 b3 p n tank
xcoil p n vss coil
xbuf vdd vss en ibuf p n outp outn clk vco_buf
.ends
