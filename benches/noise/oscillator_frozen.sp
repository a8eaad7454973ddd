* oscillator frozen at one point of its cycle, tank sides held by sources whose currents are the noise into the tank

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
vb0 b0_drive 0 {vdd*(band - 2*floor(band/2))}
rb0 b0_drive b0 1k
vb1 b1_drive 0 {vdd*(floor(band/2) - 2*floor(band/4))}
rb1 b1_drive b1 1k
vb2 b2_drive 0 {vdd*(floor(band/4) - 2*floor(band/8))}
rb2 b2_drive b2 1k
vb3 b3_drive 0 {vdd*floor(band/8)}
rb3 b3_drive b3 1k
vb0b b0b_drive 0 {vdd*(1 - band + 2*floor(band/2))}
rb0b b0b_drive b0b 1k
vb1b b1b_drive 0 {vdd*(1 - floor(band/2) + 2*floor(band/4))}
rb1b b1b_drive b1b 1k
vb2b b2b_drive 0 {vdd*(1 - floor(band/4) + 2*floor(band/8))}
rb2b b2b_drive b2b 1k
vb3b b3b_drive 0 {vdd*(1 - floor(band/8))}
rb3b b3b_drive b3b 1k
vctrl vctrl 0 {vctrl}

xbias vdd 0 en ipump iladder ivco icml ibuf bias
ripump ipump 0 50k
riladder iladder 0 55k
ricml icml 0 20k
xcore vdd 0 en ivco p n vco_core
xtank 0 vctrl b0 b1 b2 b3 b0b b1b b2b b3b p n tank
xcoil p n 0 coil
xbuf vdd 0 en ibuf p n outp outn clk vco_buf

vfreeze_p p 0 dc 0.6 ac 1
vfreeze_n n 0 dc 0.6
hsense_p sense_p 0 vfreeze_p 1
hsense_n sense_n 0 vfreeze_n 1
hsense_d sense_d 0 poly(2) vfreeze_p vfreeze_n 0 1 -1

* a lone coil, for its inductance at f0
vprobe probe 0 dc 0 ac 1
xcoil_probe probe 0 0 coil
.end
