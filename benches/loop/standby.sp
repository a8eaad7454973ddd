* standby: the whole loop on transistors at the levels the logic holds, reference running

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.param half={0.5/f_ref}
.csparam stop={stop}
.csparam step_max={step_max}

* KLU, as in the tuning decks
.options method=trap reltol=1e-3 klu

* the IP alone draws from vsupply, so the bench's own drivers and loads have their own supply
vsupply vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}

* 125 mhz reference through a kit inverter, rising near 4 ns
vref ref_drive 0 pulse({vdd} 0 {half} 40p 40p {half - 40p} {1/f_ref})
rref ref_drive ref_in 100
xref ref ref_in vdd_drive 0 sg13g2_inv_2

* standby levels: oscillator and pump off, divider and detector held, precharge released
venable en_drive 0 0
renable en_drive en 1k
vreset rst_drive 0 {vdd}
rreset rst_drive rst 1k
vpre0 pre0_drive 0 0
rpre0 pre0_drive pre0 1k
vpre1 pre1_drive 0 0
rpre1 pre1_drive pre1 1k

* band, pump code and the modulator's last modulus are kept through standby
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
vn0 n0_drive 0 {vdd*(modulus - 2*floor(modulus/2))}
rn0 n0_drive n0 1k
vn1 n1_drive 0 {vdd*(floor(modulus/2) - 2*floor(modulus/4))}
rn1 n1_drive n1 1k
vn2 n2_drive 0 {vdd*(floor(modulus/4) - 2*floor(modulus/8))}
rn2 n2_drive n2 1k
vn3 n3_drive 0 {vdd*(floor(modulus/8) - 2*floor(modulus/16))}
rn3 n3_drive n3 1k
vn4 n4_drive 0 {vdd*(floor(modulus/16) - 2*floor(modulus/32))}
rn4 n4_drive n4 1k
vn5 n5_drive 0 {vdd*floor(modulus/32)}
rn5 n5_drive n5 1k

* loads: the core clock tree, and the logic's clock input on div
cload clk_out 0 0.3p
xdiv_load div_load div vdd_drive 0 sg13g2_buf_1

xtop vdd 0 en rst ref n0 n1 n2 n3 n4 n5 icp0 icp1 icp2 icp3 b0 b1 b2 b3 pre0 pre1 div clk_out vctrl medra

* the filter holds the control voltage of the lock it left
.ic v(vctrl)={vctrl} v(xtop.vc1)={vctrl}

* the bias's resistor shows that its reference runs, which the low figure alone would not
.save v(ref) v(div) v(clk_out) v(vctrl) v(xtop.xbias.resistor_top) i(vsupply) i(vdrive)

.control
set noaskquit
set filetype=binary
tran 10p $&stop 0 $&step_max
write standby.raw v(ref) v(div) v(clk_out) v(vctrl) v(xtop.xbias.resistor_top) i(vsupply) i(vdrive)
.endc
.end
