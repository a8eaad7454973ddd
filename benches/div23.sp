div23 at 1.9 GHz, p = 0 and 1, modin from a following cell

.param fin=1.9g tin={1/fin}
.csparam vddc={vdd}
.csparam tinc={tin}

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 2n 0 2.05n {vdd})
vhigh high 0 {vdd}
vlow low 0 0

* input clock through a kit inverter
vin src 0 pulse(0 {vdd} 0.2n 20p 20p {tin/2-20p} {tin})
rsrc src srcr 200
xdrive clk srcr vdd 0 sg13g2_inv_4

* p = 0, following cell at p = 0
vdd0 vdd vdd0 0
xdut0 vdd0 0 en clk mod0 low modout0 out0 div23
xnext0 vdd 0 en out0 high low mod0 next0 div23
xprev0 prev0 modout0 high vdd 0 sg13g2_nand2_1
xload0 load0 next0 vdd 0 sg13g2_inv_1

* p = 1, following cell at p = 0
vdd1 vdd vdd1 0
xdut1 vdd1 0 en clk mod1 high modout1 out1 div23
xnext1 vdd 0 en out1 high low mod1 next1 div23
xprev1 prev1 modout1 high vdd 0 sg13g2_nand2_1
xload1 load1 next1 vdd 0 sg13g2_inv_1

* p = 1, following cell at p = 1
xdut2 vdd 0 en clk mod2 high modout2 out2 div23
xnext2 vdd 0 en out2 high high mod2 next2 div23
xprev2 prev2 modout2 high vdd 0 sg13g2_nand2_1
xload2 load2 next2 vdd 0 sg13g2_inv_1

.option method=trap
.tran 5p 40n

.control
run
let half = vddc/2
let tin = tinc

* held in reset
meas tran reset_out max v(out1) from=0.5n to=1.9n
meas tran reset_modout max v(modout1) from=0.5n to=1.9n

* divide ratios from the output edges
meas tran t0a when v(out0)=half rise=8
meas tran t0b when v(out0)=half rise=16
meas tran m0a when v(modout0)=half rise=4
meas tran m0b when v(modout0)=half rise=8
meas tran m1a when v(modout1)=half rise=4
meas tran m1b when v(modout1)=half rise=8
meas tran m2a when v(modout2)=half rise=4
meas tran m2b when v(modout2)=half rise=8
let div_p0 = (t0b - t0a)/(8*tin)
let pair_p0 = (m0b - m0a)/(4*tin)
let pair_p1 = (m1b - m1a)/(4*tin)
let pair_p1p1 = (m2b - m2a)/(4*tin)

* the p = 1 cell: one period of three, one of two
meas tran e1 when v(out1)=half rise=10
meas tran e2 when v(out1)=half rise=11
meas tran e3 when v(out1)=half rise=12
let period_a = (e2 - e1)/tin
let period_b = (e3 - e2)/tin
let div_p1_long = max(period_a, period_b)
let div_p1_short = min(period_a, period_b)

* clock to output delays, p = 1 cell
meas tran modout_rise when v(modout1)=half rise=4
meas tran modout_fall when v(modout1)=half fall=4
meas tran clock_modout_rise when v(clk)=half rise=last to=$&modout_rise
meas tran clock_modout_fall when v(clk)=half rise=last to=$&modout_fall
meas tran clock_out when v(clk)=half rise=last to=$&e3
let delay_out_ps = (e3 - clock_out)*1e12
let delay_modout_rise_ps = (modout_rise - clock_modout_rise)*1e12
let delay_modout_fall_ps = (modout_fall - clock_modout_fall)*1e12

* supply current of one cell
meas tran current_p0 avg i(vdd0) from=10n to=40n
meas tran current_p1 avg i(vdd1) from=10n to=40n
let current_ua = current_p1*1e6

echo "reset_out_v = $&reset_out"
echo "reset_modout_v = $&reset_modout"
echo "div_p0 = $&div_p0"
echo "div_p1_long = $&div_p1_long"
echo "div_p1_short = $&div_p1_short"
echo "pair_p0 = $&pair_p0"
echo "pair_p1 = $&pair_p1"
echo "pair_p1p1 = $&pair_p1p1"
echo "delay_out_ps = $&delay_out_ps"
echo "delay_modout_rise_ps = $&delay_modout_rise_ps"
echo "delay_modout_fall_ps = $&delay_modout_fall_ps"
echo "current_ua = $&current_ua"
.endc
.end
