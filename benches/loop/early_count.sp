* oscillator count during start-up, loaded by the first divider cell and div2_out

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.csparam band={band}
.csparam tap={vctrl}
.csparam count_from={count_from}
.csparam rises={rises}
.csparam stop={stop}
.csparam step_max={step_max}
.csparam level={vdd}

* KLU gives the same frequencies within 10 ppm in two thirds of the CPU
.options method=trap reltol=1e-3 klu

vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
vb0 b0_drive 0 0
rb0 b0_drive b0 1k
vb1 b1_drive 0 0
rb1 b1_drive b1 1k
vb2 b2_drive 0 0
rb2 b2_drive b2 1k
vb3 b3_drive 0 0
rb3 b3_drive b3 1k
vlow low_drive 0 0
rlow low_drive low 1k

* bias, with the outputs this deck does not use sunk into resistors
xbias vdd 0 en ipump iladder ivco icml ibuf bias
ripump ipump 0 50k
riladder iladder 0 55k

* oscillator with vctrl held, and the core clock into the clock-tree load
vforce force 0 0.55
rforce force vctrl 10
xvco vdd 0 en ivco ibuf vctrl b0 b1 b2 b3 outp outn clk vco
xcore vdd 0 en clk clk_out div2_out
cload clk_out 0 0.3p

* a 100 fc kick starts the oscillator from its balanced state
ikick xvco.p xvco.n pulse(0 1m 0.1n 20p 20p 100p)

* first divider cell as the oscillator's load
xfirst vdd 0 en icml outp outn low low modout cell_p cell_n div23_cml
xconvert vdd 0 en cell_p cell_n clock2 cml2cmos
cclock2 clock2 0 5f

.save v(outp) v(outn) v(xvco.p) v(xvco.n)

.control
set noaskquit

* band and control set as in benches/loop/tuning.sp, whose counts these stand in for
let level0 = level*(band - 2*floor(band/2))
let level1 = level*(floor(band/2) - 2*floor(band/4))
let level2 = level*(floor(band/4) - 2*floor(band/8))
let level3 = level*floor(band/8)
alter vb0 dc=$&level0
alter vb1 dc=$&level1
alter vb2 dc=$&level2
alter vb3 dc=$&level3
alter vforce dc=$&tap

tran 2p $&stop 0 $&step_max
let osc = v(outp) - v(outn)
let first = 0
let last = 0
let rise = rises + 1
meas tran first when osc=0 rise=1 td=$&count_from
meas tran last when osc=0 rise=$&rise td=$&count_from
if first > count_from & last > first
  let freq = rises/(last - first)
  echo f_early = $&freq
else
  echo Error: band has no early count, the oscillator did not start
end
.endc
.end
