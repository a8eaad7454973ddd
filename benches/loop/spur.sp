* reference spur: detector, pump, filter, precharge and bias on transistors in lock, tank as the filter's load

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.param half={0.5/f_ref}
.csparam stop={stop}
.csparam step_max={step_max}
.csparam check_time={check_time}
.csparam charge_limit={charge_limit}
.csparam mark0={mark0}
.csparam mark1={mark1}
.csparam mark2={mark2}
.csparam c1={c1}
.csparam c2={c2}

* KLU gives the same spur within 0.1 dB in about half the CPU
.options method=trap reltol=1e-3 klu

vsupply vdd 0 {vdd}

* 125 mhz reference through a kit inverter, rising near 4 ns
vref ref_drive 0 pulse({vdd} 0 {half} 40p 40p {half - 40p} {1/f_ref})
rref ref_drive ref_in 100
xref ref ref_in vdd 0 sg13g2_inv_2

* divider edges from divider.txt, written beside this deck with the modulator's phase error and the offset
adivider %v([div_drive]) divider_edges
.model divider_edges filesource(file="divider.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
rdiv div_drive div_in 100
xdiv div div_in vdd 0 sg13g2_buf_4

* rst holds the detector until the release
vreset rst_drive 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
xreset rst_mid rst_drive vdd 0 sg13g2_inv_1
xresetb rst rst_mid vdd 0 sg13g2_inv_1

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

* bias, with the outputs this deck does not use sunk into resistors
xbias vdd 0 en ipump iladder ivco icml ibuf bias
rivco ivco 0 10k
ricml icml 0 20k
ribuf ibuf 0 20k

* detector, pump, filter and precharge as the top level wires them
xdetector_hold detector_rst rst pre0 pre1 vdd 0 sg13g2_or3_1
xpfd vdd 0 detector_rst ref div up upb dn dnb pfd
xcp vdd 0 en up upb dn dnb ipump icp0 icp1 icp2 icp3 vctrl cp
xlf vctrl vc1 0 lf
xprecharge vdd 0 iladder pre0 pre1 vctrl vc1 precharge

* the tank loads vctrl, its sides held at the oscillator's common mode
* its band switches are quasi-static, since with their RF states the run at ff did not finish in 20 minutes
vtank tank_drive 0 {tank_cm}
rtankp tank_drive p 10
rtankn tank_drive n 10
xtank vdd 0 vctrl b0 b1 b2 b3 p n tank_load_quasi_static

.ic v(vctrl)={vctrl} v(vc1)={vctrl}

.save v(ref) v(div) v(vctrl) v(vc1) v(up) v(dn)

.control
set noaskquit
set num_threads=1
set filetype=binary

* at the check, the charge over the marks stands for the window's, its last modulator period taken twice
* the run goes on only where that charge is below the limit, since the search will move the offset otherwise
if check_time > 0
  stop when time > $&check_time
end
tran 1p $&stop 0 $&step_max
if check_time > 0
  meas tran vc1_first find v(vc1) at=$&mark0
  meas tran vc1_repeat find v(vc1) at=$&mark1
  meas tran vc1_last find v(vc1) at=$&mark2
  meas tran vctrl_first find v(vctrl) at=$&mark0
  meas tran vctrl_repeat find v(vctrl) at=$&mark1
  meas tran vctrl_last find v(vctrl) at=$&mark2
  let estimate = c1*(2*vc1_last - vc1_first - vc1_repeat) + c2*(2*vctrl_last - vctrl_first - vctrl_repeat)
  echo spur_estimate = $&estimate
  if abs(estimate) < charge_limit
    delete all
    resume
  end
end
write spur.raw v(ref) v(div) v(vctrl) v(vc1) v(up) v(dn)
.endc
.end
