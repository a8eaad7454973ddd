.subckt mmd vdd vss en ibias inp inn n0 n1 n2 n3 n4 n5 out

* first cell in cml and its level converter
xcell1 vdd vss en ibias inp inn mod2 p0 mod1 cell1_p cell1_n div23_cml
xconvert vdd vss en cell1_p cell1_n clock2 cml2cmos

* cmos cells
xcell2 vdd vss en clock2 mod3 p1 mod2 clock3 div23
xcell3 vdd vss en clock3 mod4 p2 mod3 clock4 div23
xcell4 vdd vss en clock4 mod4_in p3 mod4 clock5 div23
xcell5 vdd vss en5 clock5 vdd p4 mod5 cell5_out div23

* range extension
* with n5 low the fifth cell is held in reset, so it starts from a known phase when five-cell operation returns
xextend mod4_in mod5 p5_n vdd vss sg13g2_or2_1
xenable5 en5 en p5 vdd vss sg13g2_and2_1

* divider output, mod4 retimed by the third cell's clock
xretime out_q out_n clock3 mod4 en vdd vss sg13g2_dfrbp_1
xdrive out out_q vdd vss sg13g2_buf_4

* program load, on the third clock4 edge after mod4, and once on release
* load rises 17 to 24 input periods after mod1 rises, when no cell is sampling its p bit
xstrobe1 strobe1 strobe1_n clock4 mod4 en vdd vss sg13g2_dfrbp_1
xstrobe2 strobe2 strobe2_n clock4 strobe1 en vdd vss sg13g2_dfrbp_1
xload load strobe2_n en vdd vss sg13g2_and2_1

* program register
xbit0 p0 p0_n load n0 vdd vdd vss sg13g2_dfrbp_1
xbit1 p1 p1_n load n1 vdd vdd vss sg13g2_dfrbp_1
xbit2 p2 p2_n load n2 vdd vdd vss sg13g2_dfrbp_1
xbit3 p3 p3_n load n3 vdd vdd vss sg13g2_dfrbp_1
xbit4 p4 p4_n load n4 vdd vdd vss sg13g2_dfrbp_1
xbit5 p5 p5_n load n5 vdd vdd vss sg13g2_dfrbp_1

* wiring
cw1 clock2 vss 2f
cw2 clock3 vss 3f
cw3 clock4 vss 3f
cw4 mod2 vss 3f  ; back to the cml cell
cw5 mod4 vss 3f
cw6 load vss 4f  ; across the program register
cw7 out vss 5f
.ends
