* divider edge path: each stage that carries the rising div edge held halfway through its own transition

* corner.sp holds the corner's models and cells, params.sp the .param lines below
* Each stage is a copy of its cell with its input at the rail that drives the edge and its output held at
* vdd/2 by a source. The source's current is the stage's drive, its noise the noise into the node,
* and its admittance at f_cap the node's capacitance with the next stage's input as load.
.include corner.sp
.include params.sp

.csparam f_white={f_white}
.csparam f_cap={f_cap}

.options reltol=1e-4

vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
vcml_p cml_p 0 {vdd - 0.25}
vcml_n cml_n 0 {vdd - 0.75}

* bias for the converters' and cells' enable paths
xbias vdd 0 en ipump iladder ivco icml ibuf bias
ripump ipump 0 50k
riladder iladder 0 55k
rivco ivco 0 10k
ribuf ibuf 0 20k
ricml icml 0 20k

* 1: level converter, drive falling as mid reaches vdd
xconvert1 vdd 0 en cml_p cml_n out1 cml2cmos
vin1 xconvert1.mid 0 {vdd}
vout1 xconvert1.drive 0 dc {vdd/2} ac 1
hsense1 sense1 0 vout1 1

* 2: level converter, out rising into the second cell's clock
xconvert2 vdd 0 en cml_p cml_n out2 cml2cmos
vin2 xconvert2.drive 0 0
vout2 out2 0 dc {vdd/2} ac 1
hsense2 sense2 0 vout2 1
xload2 vdd 0 en out2 0 0 load2_mod load2_out div23
cwire2 out2 0 2f

* 3: second cell, qs falling while its clock is high
xcell3 vdd 0 en in3 0 0 mod3 out3 div23
vclock3 in3 0 {vdd}
vin3 xcell3.qm 0 {vdd}
vout3 xcell3.qs 0 dc {vdd/2} ac 1
hsense3 sense3 0 vout3 1

* 4: second cell, out rising into the third cell and the retiming flip-flop
xcell4 vdd 0 en in4 0 0 mod4 out4 div23
vclock4 in4 0 {vdd}
vin4 xcell4.qs 0 0
vout4 out4 0 dc {vdd/2} ac 1
hsense4 sense4 0 vout4 1
xload4a vdd 0 en out4 0 0 load4_mod load4_out div23
xload4b load4_q load4_qn out4 0 en vdd 0 sg13g2_dfrbp_1
cwire4 out4 0 3f

* 5 to 8: retiming flip-flop, clock to q
xflop5 q5 qn5 clock5 0 en vdd 0 sg13g2_dfrbp_1
vin5 clock5 0 {vdd}
vout5 xflop5.clkneg 0 dc {vdd/2} ac 1
hsense5 sense5 0 vout5 1

xflop6 q6 qn6 clock6 0 en vdd 0 sg13g2_dfrbp_1
vclock6 clock6 0 {vdd}
vin6 xflop6.clkneg 0 0
vout6 xflop6.clkpos 0 dc {vdd/2} ac 1
hsense6 sense6 0 vout6 1

xflop7 q7 qn7 clock7 0 en vdd 0 sg13g2_dfrbp_1
vclock7 clock7 0 {vdd}
vin7 xflop7.net5 0 {vdd}
vout7 xflop7.net1 0 dc {vdd/2} ac 1
hsense7 sense7 0 vout7 1

xflop8 q8 qn8 clock8 0 en vdd 0 sg13g2_dfrbp_1
vclock8 clock8 0 {vdd}
vin8 xflop8.net1 0 0
vout8 q8 0 dc {vdd/2} ac 1
hsense8 sense8 0 vout8 1
xload8 load8 q8 vdd 0 sg13g2_buf_4

* 9 and 10: output buffer into the detector
xdrive9 out9 in9 vdd 0 sg13g2_buf_4
vin9 in9 0 {vdd}
vout9 xdrive9.net1 0 dc {vdd/2} ac 1
hsense9 sense9 0 vout9 1

xdrive10 out10 in10 vdd 0 sg13g2_buf_4
vin10 xdrive10.net1 0 0
vout10 out10 0 dc {vdd/2} ac 1
hsense10 sense10 0 vout10 1
* the detector's div input is the clock of its down flip-flop; the whole detector, with its reset loop, stops the op
xload10 load10_q load10_qn out10 0 en vdd 0 sg13g2_dfrbp_1
cwire10 out10 0 5f

.control
set noaskquit
set num_threads=1
echo jitter_divider > divider_table.txt
op
let current = i(vout1)
echo jitter_current 1 $&current >> divider_table.txt
let current = i(vout2)
echo jitter_current 2 $&current >> divider_table.txt
let current = i(vout3)
echo jitter_current 3 $&current >> divider_table.txt
let current = i(vout4)
echo jitter_current 4 $&current >> divider_table.txt
let current = i(vout5)
echo jitter_current 5 $&current >> divider_table.txt
let current = i(vout6)
echo jitter_current 6 $&current >> divider_table.txt
let current = i(vout7)
echo jitter_current 7 $&current >> divider_table.txt
let current = i(vout8)
echo jitter_current 8 $&current >> divider_table.txt
let current = i(vout9)
echo jitter_current 9 $&current >> divider_table.txt
let current = i(vout10)
echo jitter_current 10 $&current >> divider_table.txt
destroy all

* white noise into each held node
let at = const.f_white
noise v(sense1) vout1 lin 1 $&at $&at 1
echo jitter_point 1 edge white >> divider_table.txt
print all >> divider_table.txt
destroy all
let at = const.f_white
noise v(sense2) vout2 lin 1 $&at $&at 1
echo jitter_point 2 edge white >> divider_table.txt
print all >> divider_table.txt
destroy all
let at = const.f_white
noise v(sense3) vout3 lin 1 $&at $&at 1
echo jitter_point 3 edge white >> divider_table.txt
print all >> divider_table.txt
destroy all
let at = const.f_white
noise v(sense4) vout4 lin 1 $&at $&at 1
echo jitter_point 4 edge white >> divider_table.txt
print all >> divider_table.txt
destroy all
let at = const.f_white
noise v(sense5) vout5 lin 1 $&at $&at 1
echo jitter_point 5 edge white >> divider_table.txt
print all >> divider_table.txt
destroy all
let at = const.f_white
noise v(sense6) vout6 lin 1 $&at $&at 1
echo jitter_point 6 edge white >> divider_table.txt
print all >> divider_table.txt
destroy all
let at = const.f_white
noise v(sense7) vout7 lin 1 $&at $&at 1
echo jitter_point 7 edge white >> divider_table.txt
print all >> divider_table.txt
destroy all
let at = const.f_white
noise v(sense8) vout8 lin 1 $&at $&at 1
echo jitter_point 8 edge white >> divider_table.txt
print all >> divider_table.txt
destroy all
let at = const.f_white
noise v(sense9) vout9 lin 1 $&at $&at 1
echo jitter_point 9 edge white >> divider_table.txt
print all >> divider_table.txt
destroy all
let at = const.f_white
noise v(sense10) vout10 lin 1 $&at $&at 1
echo jitter_point 10 edge white >> divider_table.txt
print all >> divider_table.txt
destroy all

* node capacitance from the holding source's admittance
let at = const.f_cap
ac lin 1 $&at $&at
let capacitance = imag(-i(vout1))/(2*pi*const.f_cap)
echo jitter_capacitance 1 $&capacitance >> divider_table.txt
let capacitance = imag(-i(vout2))/(2*pi*const.f_cap)
echo jitter_capacitance 2 $&capacitance >> divider_table.txt
let capacitance = imag(-i(vout3))/(2*pi*const.f_cap)
echo jitter_capacitance 3 $&capacitance >> divider_table.txt
let capacitance = imag(-i(vout4))/(2*pi*const.f_cap)
echo jitter_capacitance 4 $&capacitance >> divider_table.txt
let capacitance = imag(-i(vout5))/(2*pi*const.f_cap)
echo jitter_capacitance 5 $&capacitance >> divider_table.txt
let capacitance = imag(-i(vout6))/(2*pi*const.f_cap)
echo jitter_capacitance 6 $&capacitance >> divider_table.txt
let capacitance = imag(-i(vout7))/(2*pi*const.f_cap)
echo jitter_capacitance 7 $&capacitance >> divider_table.txt
let capacitance = imag(-i(vout8))/(2*pi*const.f_cap)
echo jitter_capacitance 8 $&capacitance >> divider_table.txt
let capacitance = imag(-i(vout9))/(2*pi*const.f_cap)
echo jitter_capacitance 9 $&capacitance >> divider_table.txt
let capacitance = imag(-i(vout10))/(2*pi*const.f_cap)
echo jitter_capacitance 10 $&capacitance >> divider_table.txt
destroy all
echo jitter_done >> divider_table.txt
.endc
.end
