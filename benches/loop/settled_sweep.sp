* oscillator tuning once settled: one start, then band and control voltage stepped within the run

* corner.sp holds the corner's models and cells, params.sp the .param lines, schedule.sp the band and
* control-voltage sources that the bench writes from its schedule
.include corner.sp
.include params.sp

.csparam stop={stop}
.csparam step_max={step_max}

* KLU gives the same frequencies within 10 ppm in two thirds of the CPU
.options method=trap reltol=1e-3 klu

vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k
vlow low_drive 0 0
rlow low_drive low 1k

* vb0 to vb3 and vforce
.include schedule.sp

* bias, with the outputs this deck does not use sunk into resistors
xbias vdd 0 en ipump iladder ivco icml ibuf bias
ripump ipump 0 50k
riladder iladder 0 55k

rforce force vctrl 10

* oscillator and the core clock into the clock-tree load
xvco vdd 0 en ivco ibuf vctrl b0 b1 b2 b3 outp outn clk vco
xcore vdd 0 en clk clk_out div2_out
cload clk_out 0 0.3p

* a 100 fc kick starts the oscillator from its balanced state
ikick xvco.p xvco.n pulse(0 1m 0.1n 20p 20p 100p)

* first divider cell as the oscillator's load
xfirst vdd 0 en icml outp outn low low modout cell_p cell_n div23_cml
xconvert vdd 0 en cell_p cell_n clock2 cml2cmos
cclock2 clock2 0 5f

.save v(outp) v(outn) v(vctrl) v(xvco.p) v(xvco.n)

.control
set noaskquit
set filetype=binary
tran 2p $&stop 0 $&step_max
write settled_sweep.raw v(outp) v(outn) v(vctrl) v(xvco.p) v(xvco.n)
.endc
.end
