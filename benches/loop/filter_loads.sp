* loop filter's admittance at vctrl with its loads: the tank, the idle pump and the released precharge

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.csparam vctrl_first={vctrl_first}
.csparam vctrl_step={vctrl_step}
.csparam vctrl_count={vctrl_count}

vsupply vdd 0 {vdd}

* static controls through 1k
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
vicp0 icp0_drive 0 {vdd*(code - 2*floor(code/2))}
ricp0 icp0_drive icp0 1k
vicp1 icp1_drive 0 {vdd*(floor(code/2) - 2*floor(code/4))}
ricp1 icp1_drive icp1 1k
vicp2 icp2_drive 0 {vdd*(floor(code/4) - 2*floor(code/8))}
ricp2 icp2_drive icp2 1k
vicp3 icp3_drive 0 {vdd*floor(code/8)}
ricp3 icp3_drive icp3 1k
vpre0 pre0_drive 0 0
rpre0 pre0_drive pre0 1k
vpre1 pre1_drive 0 0
rpre1 pre1_drive pre1 1k

* detector outputs held low through kit inverters, so the pump idles
vup up_drive 0 0
xup upb up_drive vdd 0 sg13g2_inv_1
xupb up upb vdd 0 sg13g2_inv_1
vdn dn_drive 0 0
xdn dnb dn_drive vdd 0 sg13g2_inv_1
xdnb dn dnb vdd 0 sg13g2_inv_1

* bias, with the outputs this deck does not use sunk into resistors
xbias vdd 0 en ipump iladder ivco icml ibuf bias
rivco ivco 0 10k
ricml icml 0 20k
ribuf ibuf 0 20k

xcp vdd 0 en up upb dn dnb ipump icp0 icp1 icp2 icp3 vctrl cp
xlf vctrl vc1 0 lf
xprecharge vdd 0 iladder pre0 pre1 vctrl vc1 precharge

* the tank loads vctrl, its sides held at the oscillator's common mode
vtank tank_drive 0 {tank_cm}
rtankp tank_drive p 10
rtankn tank_drive n 10
xtank vdd 0 vctrl b0 b1 b2 b3 p n tank_load

* vctrl held at each point, the probe's ac current being the admittance
vprobe vctrl 0 dc {vctrl_first} ac 1

.control
set noaskquit

* loop state lives in control variables, since destroy all clears every vector outside const
set point = 0
while $point < vctrl_count
  let level = vctrl_first + $point*vctrl_step
  alter vprobe dc=$&level
  ac dec 10 10 100meg
  let y = -i(vprobe)
  echo vctrl_v{$point} = $&level

  * one line a decade, from 10 hz
  foreach index 0 10 20 30 40 50 60 70
    let f = real(frequency[$index])
    let y_re = real(y[$index])
    let y_im = imag(y[$index])
    echo f_v{$point}_i{$index} = $&f
    echo y_re_v{$point}_i{$index} = $&y_re
    echo y_im_v{$point}_i{$index} = $&y_im
  end
  destroy all
  let next = $point + 1
  set point = "$&next"
end
.endc
.end
