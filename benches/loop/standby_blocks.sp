* standby supply of each block: the standby deck with the top's blocks placed one by one, each fed through its own sense source

* corner.sp holds the corner's models and cells, params.sp the .param lines of the standby deck
.include corner.sp
.include params.sp

.param half={0.5/f_ref}
.csparam stop={stop}
.csparam step_max={step_max}
.csparam from={stop - 8.5/f_ref}
.csparam to={stop - 0.5/f_ref}

.options method=trap reltol=1e-3

vsupply vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}

* sense sources, one a block
vbias vdd vdd_bias 0
vdetector_hold vdd vdd_detector_hold 0
vpfd vdd vdd_pfd 0
vcp vdd vdd_cp 0
vprecharge vdd vdd_precharge 0
vcore vdd vdd_core 0
vbits vdd vdd_bits 0
vbuf vdd vdd_buf 0
vhold vdd vdd_hold 0
vmmd vdd vdd_mmd 0
vdiv2 vdd vdd_div2 0

* 125 mhz reference through a kit inverter, rising near 4 ns
vref ref_drive 0 pulse({vdd} 0 {half} 40p 40p {half - 40p} {1/f_ref})
rref ref_drive ref_in 100
xref ref ref_in vdd_drive 0 sg13g2_inv_2

* standby levels
venable en_drive 0 0
renable en_drive en 1k
vreset rst_drive 0 {vdd}
rreset rst_drive rst 1k
vpre0 pre0_drive 0 0
rpre0 pre0_drive pre0 1k
vpre1 pre1_drive 0 0
rpre1 pre1_drive pre1 1k

* held settings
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

* loads
cload clk_out 0 0.3p
xdiv_load div_load div vdd_drive 0 sg13g2_buf_1

* the blocks and nets of spice/medra.sp, with the oscillator opened into its parts
xbias vdd_bias 0 en ipump iladder ivco icml ibuf bias
xdetector_hold detector_rst rst pre0 pre1 vdd_detector_hold 0 sg13g2_or3_1
xpfd vdd_pfd 0 detector_rst ref div up upb dn dnb pfd
xcp vdd_cp 0 en up upb dn dnb ipump icp0 icp1 icp2 icp3 vctrl cp
xlf vctrl vc1 0 lf
xprecharge vdd_precharge 0 iladder pre0 pre1 vctrl vc1 precharge
xcore vdd_core 0 en ivco p n vco_core
xinvert0 b0n b0 vdd_bits 0 sg13g2_inv_1
xinvert1 b1n b1 vdd_bits 0 sg13g2_inv_1
xinvert2 b2n b2 vdd_bits 0 sg13g2_inv_1
xinvert3 b3n b3 vdd_bits 0 sg13g2_inv_1
xgate0 b0b b0n en vdd_bits 0 sg13g2_and2_2
xgate1 b1b b1n en vdd_bits 0 sg13g2_and2_2
xgate2 b2b b2n en vdd_bits 0 sg13g2_and2_2
xgate3 b3b b3n en vdd_bits 0 sg13g2_and2_2
xtank 0 vctrl b0 b1 b2 b3 b0b b1b b2b b3b p n tank
xcoil p n 0 coil
xbuf vdd_buf 0 en ibuf p n outp outn clk vco_buf
xhold divider_en rst vdd_hold 0 sg13g2_inv_1
xmmd vdd_mmd 0 divider_en icml outp outn n0 n1 n2 n3 n4 n5 div mmd
xdiv2 vdd_div2 0 en clk clk_out div2_out

.ic v(vctrl)={vctrl} v(vc1)={vctrl}

.save i(vsupply) i(vbias) i(vdetector_hold) i(vpfd) i(vcp) i(vprecharge) i(vcore) i(vbits) i(vbuf) i(vhold) i(vmmd) i(vdiv2)

.control
set noaskquit
tran 10p $&stop 0 $&step_max
* the sense sources carry each block's current out of vdd, so they read positive
meas tran total avg i(vsupply) from=$&from to=$&to
meas tran bias avg i(vbias) from=$&from to=$&to
meas tran detector_hold avg i(vdetector_hold) from=$&from to=$&to
meas tran pfd avg i(vpfd) from=$&from to=$&to
meas tran cp avg i(vcp) from=$&from to=$&to
meas tran precharge avg i(vprecharge) from=$&from to=$&to
meas tran core avg i(vcore) from=$&from to=$&to
meas tran bits avg i(vbits) from=$&from to=$&to
meas tran buf avg i(vbuf) from=$&from to=$&to
meas tran hold avg i(vhold) from=$&from to=$&to
meas tran mmd avg i(vmmd) from=$&from to=$&to
meas tran div2 avg i(vdiv2) from=$&from to=$&to
let total_ua = -1e6*total
let bias_ua = 1e6*bias
let detector_hold_ua = 1e6*detector_hold
let pfd_ua = 1e6*pfd
let cp_ua = 1e6*cp
let precharge_ua = 1e6*precharge
let core_ua = 1e6*core
let bits_ua = 1e6*bits
let buf_ua = 1e6*buf
let hold_ua = 1e6*hold
let mmd_ua = 1e6*mmd
let div2_ua = 1e6*div2
echo total_ua = $&total_ua
echo bias_ua = $&bias_ua
echo detector_hold_ua = $&detector_hold_ua
echo pfd_ua = $&pfd_ua
echo cp_ua = $&cp_ua
echo precharge_ua = $&precharge_ua
echo core_ua = $&core_ua
echo bits_ua = $&bits_ua
echo buf_ua = $&buf_ua
echo hold_ua = $&hold_ua
echo mmd_ua = $&mmd_ua
echo div2_ua = $&div2_ua
.endc
.end
