* oscillator tuning, control voltage stepped within one run per band, loaded by the first divider cell and div2_out

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.csparam band_first={band_first}
.csparam band_last={band_last}
.csparam vctrl_count={vctrl_count}
.csparam start={start}
.csparam hold={hold}
.csparam lead={lead}
.csparam cycles={cycles}
.csparam first_from={first_from}
.csparam first_cycles={first_cycles}
.csparam stop={start + (vctrl_count - 1)*hold}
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

* control voltage in steps of vctrl_step, the first held until start and each later one for hold
* Stepping within one run saves a start-up per point; the tank settles within a few cycles of a step.
bforce force 0 v={vctrl_first} + {vctrl_step}*min(max(floor((time - {start})/{hold}) + 1, 0), {vctrl_count} - 1)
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

* loop state lives in control variables, since destroy all clears every vector outside const
let first_band = band_first
set band = "$&first_band"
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
  tran 2p $&stop 0 $&step_max
  let osc = v(outp) - v(outn)
  let middle = (v(xvco.p) + v(xvco.n))/2

  * start-up, from time zero to 90% of the swing over the first count
  let begin = first_from
  let swing = 0
  let started = 0
  meas tran swing max osc from=$&begin to=$&start
  let threshold = 0.9*swing
  meas tran started when osc=$&threshold rise=1
  if swing > 0 & started > 0 & started < begin
    echo start_b{$band} = $&started
  else
    echo Error: band $band did not start before its first count
  end

  * each count starts lead after its step and must end before the next one, the first from first_from
  set point = 0
  while $point < vctrl_count
    let begin = start + ($point - 1)*hold + lead
    let rises = cycles
    if $point = 0
      let begin = first_from
      let rises = first_cycles
    end
    let end = start + $point*hold
    let first = 0
    let last = 0
    meas tran first when osc=0 rise=1 td=$&begin
    meas tran last when osc=0 rise=$&rises td=$&begin
    let applied = -1
    meas tran applied avg v(vctrl) from=$&first to=$&last
    let common = -1
    meas tran common avg middle from=$&first to=$&last
    if first > begin & last > first & last < end & applied > 0 & common > 0
      let freq = (rises - 1)/(last - first)
      echo f_b{$band}_v{$point} = $&freq
      echo vctrl_b{$band}_v{$point} = $&applied
      echo common_b{$band}_v{$point} = $&common
    else
      echo Error: band $band point $point has no count inside its step
    end
    let next = $point + 1
    set point = "$&next"
  end
  destroy all

  let next = $band + 1
  set band = "$&next"
end
.endc
.end
