* closed loop on transistors, started in lock, modulator in d_cosim

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.param half={0.5/f_ref}
.param word={floor(ratio*2**24 + 0.5)}
.csparam stop={stop}
.csparam step_max={1/(50*ratio*f_ref)}

* KLU, which gives the same edges as the default solver in about 12% less CPU
* chgtol ten times the default, so the gates' small charges allow longer steps (22% less CPU at tt, with the edges
* moved by 0.4 ps over the first 24 ns). The settling deck keeps the default, since its pump charge moved with it.
.options method=trap reltol=1e-3 klu chgtol=1e-13
* ngspice holds trtol at 1 for the XSPICE bridges unless xtrtol is set. At 100 the limit of 50 steps a cycle
* sets nearly every step, which halves the time points and iterations of trtol 1 and keeps the power within
* 0.03% and every count and net-charge sign right at tt, ss and ff.
.options xtrtol=100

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

cload clk_out 0 0.3p
xtop vdd 0 en rst ref n0 n1 n2 n3 n4 n5 icp0 icp1 icp2 icp3 b0 b1 b2 b3 pre0 pre1 div clk_out vctrl medra

* modulator (mash.vvp, compiled in the run folder) clocked by div, driving n5..n0 through kit buffers
amash_adc [div reset_n] [mash_clk mash_rst_n] mash_adc
* equal thresholds, since a level between them reads x and 0-x-1 is two rising edges in verilog
.model mash_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* frequency word, integer part in bits 29 to 24
vword29 word29 0 {vdd*(floor(word/2**29) - 2*floor(word/2**30))}
vword28 word28 0 {vdd*(floor(word/2**28) - 2*floor(word/2**29))}
vword27 word27 0 {vdd*(floor(word/2**27) - 2*floor(word/2**28))}
vword26 word26 0 {vdd*(floor(word/2**26) - 2*floor(word/2**27))}
vword25 word25 0 {vdd*(floor(word/2**25) - 2*floor(word/2**26))}
vword24 word24 0 {vdd*(floor(word/2**24) - 2*floor(word/2**25))}
vword23 word23 0 {vdd*(floor(word/2**23) - 2*floor(word/2**24))}
vword22 word22 0 {vdd*(floor(word/2**22) - 2*floor(word/2**23))}
vword21 word21 0 {vdd*(floor(word/2**21) - 2*floor(word/2**22))}
vword20 word20 0 {vdd*(floor(word/2**20) - 2*floor(word/2**21))}
vword19 word19 0 {vdd*(floor(word/2**19) - 2*floor(word/2**20))}
vword18 word18 0 {vdd*(floor(word/2**18) - 2*floor(word/2**19))}
vword17 word17 0 {vdd*(floor(word/2**17) - 2*floor(word/2**18))}
vword16 word16 0 {vdd*(floor(word/2**16) - 2*floor(word/2**17))}
vword15 word15 0 {vdd*(floor(word/2**15) - 2*floor(word/2**16))}
vword14 word14 0 {vdd*(floor(word/2**14) - 2*floor(word/2**15))}
vword13 word13 0 {vdd*(floor(word/2**13) - 2*floor(word/2**14))}
vword12 word12 0 {vdd*(floor(word/2**12) - 2*floor(word/2**13))}
vword11 word11 0 {vdd*(floor(word/2**11) - 2*floor(word/2**12))}
vword10 word10 0 {vdd*(floor(word/2**10) - 2*floor(word/2**11))}
vword9 word9 0 {vdd*(floor(word/2**9) - 2*floor(word/2**10))}
vword8 word8 0 {vdd*(floor(word/2**8) - 2*floor(word/2**9))}
vword7 word7 0 {vdd*(floor(word/2**7) - 2*floor(word/2**8))}
vword6 word6 0 {vdd*(floor(word/2**6) - 2*floor(word/2**7))}
vword5 word5 0 {vdd*(floor(word/2**5) - 2*floor(word/2**6))}
vword4 word4 0 {vdd*(floor(word/2**4) - 2*floor(word/2**5))}
vword3 word3 0 {vdd*(floor(word/2**3) - 2*floor(word/2**4))}
vword2 word2 0 {vdd*(floor(word/2**2) - 2*floor(word/2**3))}
vword1 word1 0 {vdd*(floor(word/2**1) - 2*floor(word/2**2))}
vword0 word0 0 {vdd*(floor(word/2**0) - 2*floor(word/2**1))}
aword [word29 word28 word27 word26 word25 word24 word23 word22 word21 word20
+ word19 word18 word17 word16 word15 word14 word13 word12 word11 word10
+ word9 word8 word7 word6 word5 word4 word3 word2 word1 word0]
+ [mash_word29 mash_word28 mash_word27 mash_word26 mash_word25 mash_word24 mash_word23 mash_word22 mash_word21 mash_word20
+ mash_word19 mash_word18 mash_word17 mash_word16 mash_word15 mash_word14 mash_word13 mash_word12 mash_word11 mash_word10
+ mash_word9 mash_word8 mash_word7 mash_word6 mash_word5 mash_word4 mash_word3 mash_word2 mash_word1 mash_word0] mash_adc
amash [mash_clk mash_rst_n
+ mash_word29 mash_word28 mash_word27 mash_word26 mash_word25 mash_word24 mash_word23 mash_word22
+ mash_word21 mash_word20 mash_word19 mash_word18 mash_word17 mash_word16 mash_word15 mash_word14
+ mash_word13 mash_word12 mash_word11 mash_word10 mash_word9 mash_word8 mash_word7 mash_word6
+ mash_word5 mash_word4 mash_word3 mash_word2 mash_word1 mash_word0]
+ [mash_n5 mash_n4 mash_n3 mash_n2 mash_n1 mash_n0] mash_logic
.model mash_logic d_cosim simulation="ivlng" sim_args=["mash.vvp"] delay=10p
amash_dac [mash_n5 mash_n4 mash_n3 mash_n2 mash_n1 mash_n0] [mash_d5 mash_d4 mash_d3 mash_d2 mash_d1 mash_d0] mash_dac
.model mash_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
xmash_buffer5 n5 mash_d5 vdd 0 sg13g2_buf_1
xmash_buffer4 n4 mash_d4 vdd 0 sg13g2_buf_1
xmash_buffer3 n3 mash_d3 vdd 0 sg13g2_buf_1
xmash_buffer2 n2 mash_d2 vdd 0 sg13g2_buf_1
xmash_buffer1 n1 mash_d1 vdd 0 sg13g2_buf_1
xmash_buffer0 n0 mash_d0 vdd 0 sg13g2_buf_1

.ic v(vctrl)={vctrl} v(xtop.vc1)={vctrl}

* a 100 fc kick starts the oscillator from its balanced state
ikick xtop.xvco.p xtop.xvco.n pulse(0 1m 0.1n 20p 20p 100p)

.save v(xtop.outp) v(xtop.outn) v(clk_out) v(div) v(ref) v(vctrl) v(xtop.vc1)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) i(vsupply)

.control
set noaskquit
set filetype=binary
tran 5p $&stop 0 $&step_max
write transistors.raw v(xtop.outp) v(xtop.outn) v(clk_out) v(div) v(ref) v(vctrl) v(xtop.vc1)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) i(vsupply)
.endc
.end
