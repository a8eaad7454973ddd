* oscillator tuning, loaded by the first divider cell and div2_out

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.csparam band_first={band_first}
.csparam band_last={band_last}
.csparam vctrl_first={vctrl_first}
.csparam vctrl_step={vctrl_step}
.csparam vctrl_count={vctrl_count}
.csparam count_from={count_from}
.csparam rise_first={rise_first}
.csparam rise_last={rise_last}
.csparam stop={stop}
.csparam step_max={step_max}
.csparam keep_tank={keep_tank}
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
set filetype=binary
let cycles = rise_last - rise_first

* loop state lives in control variables, since destroy all clears every vector outside const
let start = band_first
set band = "$&start"
while $band <= band_last
  let code = $band
  let level0 = level*(code - 2*floor(code/2))
  let level1 = level*(floor(code/2) - 2*floor(code/4))
  let level2 = level*(floor(code/4) - 2*floor(code/8))
  let level3 = level*floor(code/8)
  alter vb0 dc=$&level0
  alter vb1 dc=$&level1
  alter vb2 dc=$&level2
  alter vb3 dc=$&level3

  set point = 0
  while $point < vctrl_count
    let vctrl = vctrl_first + $point*vctrl_step
    alter vforce dc=$&vctrl
    tran 2p $&stop 0 $&step_max
    let osc = v(outp) - v(outn)
    let first = 0
    let last = 0
    meas tran first when osc=0 rise=$&rise_first td=$&count_from
    meas tran last when osc=0 rise=$&rise_last td=$&count_from
    if first > 0 & last > first
      let freq = cycles/(last - first)
      echo f_b{$band}_v{$point} = $&freq
    else
      echo Error: band $band point $point has no count, the oscillator did not start
    end
    if keep_tank > 0
      write tank_b{$band}_v{$point}.raw v(xvco.p) v(xvco.n)
    end
    destroy all
    let next = $point + 1
    set point = "$&next"
  end

  let next = $band + 1
  set band = "$&next"
end
.endc
.end
