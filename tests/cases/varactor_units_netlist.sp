* hand-made in the shape of a flat extracted tank: units split, continuation lines, ports renamed
.option scale=1e-6
.subckt tank gnd ctrl bit0 bit1 bit2 bit3 bit0b bit1b bit2b bit3b tank_p tank_n
X0 ctrl tank_p ctrl gnd sg13_lv_nmos w=2 l=0.3
+ ng=1 rfmode=1
X1 ctrl tank_p ctrl gnd sg13_lv_nmos w = 2 l = 0.3 ng=1 rfmode=1
M2 ctrl tank_p ctrl gnd sg13_lv_nmos w=2 l=0.3 ng=1 rfmode=1 $ last unit
X3 ctrl tank_n ctrl gnd sg13_lv_nmos w=2 l=0.3 ng=1 rfmode=1
X4 ctrl tank_n ctrl gnd sg13_lv_nmos w=2 l=0.3 ng=1 rfmode=1
X5 ctrl tank_n ctrl gnd sg13_lv_nmos w=2 l=0.3 ng=1 rfmode=1
X6 bank0_p bit0 bank0_n gnd sg13_lv_nmos w=5 l=0.13 ng=1
X7 tank_p bank0_p cap_cmim w=6.6 l=6.6
X8 tank_p tank_p ctrl gnd sg13_lv_nmos w=1 l=0.13 ng=1
C0 tank_p ctrl 0.8f
C1 ctrl tank_n 0.8f
C2 tank_p gnd 12f
.ends tank
