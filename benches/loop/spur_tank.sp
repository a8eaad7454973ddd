* tank common mode at the lock point, oscillator balanced

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.options method=trap reltol=1e-3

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

* bias, with the outputs this deck does not use sunk into resistors
xbias vdd 0 en ipump iladder ivco icml ibuf bias
ripump ipump 0 50k
riladder iladder 0 55k
ricml icml 0 20k

vforce force 0 {vctrl}
rforce force vctrl 10
xvco vdd 0 en ivco ibuf vctrl b0 b1 b2 b3 outp outn clk vco

.control
set noaskquit
set num_threads=1
op
let tank_cm = (v(xvco.p) + v(xvco.n))/2
echo tank_cm = $&tank_cm
.endc
.end
