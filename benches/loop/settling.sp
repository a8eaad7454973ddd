* closed loop with transistor detector, pump, filter, precharge, bias and the tank as vctrl's load; oscillator and divider fitted

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.param half={0.5/f_ref}
.csparam stop={stop}

* gear, since the detector's flip-flops stalled trap at 1.6 us when both edges met; no oscillator is integrated here
* KLU, which gives the same edges as the default solver in about 10% less CPU
.options method=gear reltol=1e-3 klu

vsupply vdd 0 {vdd}

* 125 mhz reference through a kit inverter, rising near 4 ns
vref ref_drive 0 pulse({vdd} 0 {half} 40p 40p {half - 40p} {1/f_ref})
rref ref_drive ref_in 100
xref ref ref_in vdd 0 sg13g2_inv_2

* rst holds the divider and detector until the release
vreset rst_drive 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
xreset rst_mid rst_drive vdd 0 sg13g2_inv_1
xresetb rst rst_mid vdd 0 sg13g2_inv_1
* reset_n falls at 0.5 ns rather than at time zero, because Icarus misses a level that an input starts with
vlogic reset_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 {release} 0 {release + 50p} {vdd})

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

xpfd vdd 0 rst ref div up upb dn dnb pfd
xcp vdd 0 en up upb dn dnb ipump icp0 icp1 icp2 icp3 vctrl cp
xlf vctrl vc1 0 lf
xprecharge vdd 0 iladder pre0 pre1 vctrl vc1 precharge

* the tank loads vctrl, its sides held at the running oscillator's common mode
* its band switches are quasi-static, since their RF states held the run to 0.13 ps steps at ss_cold
vtank tank_drive 0 {tank_cm}
rtankp tank_drive p 10
rtankn tank_drive n 10
xtank vdd 0 vctrl b0 b1 b2 b3 p n tank_load_quasi_static

* oscillator fitted to the lock band's tuning curve at this corner, its .model in oscillator.sp
avco vctrl vco_d oscillator
.include oscillator.sp

* divider and modulator (divider.vvp, compiled in the run folder), with the divider's measured delay
arelease [reset_n] [rst_n_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
adivider [vco_d rst_n_d] [div_d] divider
.model divider d_cosim simulation="ivlng" sim_args=["divider.vvp"] delay={divider_delay}
alevel [div_d] [div_drive] level
.model level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
rdiv div_drive div_in 100
xdiv div div_in vdd 0 sg13g2_buf_4

.ic v(vctrl)={vctrl_start} v(vc1)={vctrl_start}

* the oscillator stays digital and its edges go to settling.vcd, because an analog copy's ramps
* add about three time points an edge, a quarter of the run's CPU
.save v(div) v(ref) v(vctrl) i(vsupply)

.control
set noaskquit
set filetype=binary
* steps of up to 500 ps between the detector's events, where only the filter moves, which takes a fifth of the
* time points off the run at 100 ps
tran 10p $&stop 0 500p
write settling.raw v(div) v(ref) v(vctrl) i(vsupply)
eprvcd vco_d > settling.vcd
.endc
.end
