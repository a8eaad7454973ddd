vco buffers into divider and clock loads

.include $ROOT/spice/vco.sp

vsupply vdd 0 {vdd}
vauxiliary aux 0 {vdd}

* bias mirror
xreference bias_ref bias_ref aux aux sg13_lv_pmos w=4u l=1u ng=1
xrreference bias_ref 0 0 rppd w=0.5u l=117u
xmirror_vco ivco bias_ref aux aux sg13_lv_pmos w=20u l=1u ng=5
xmirror_buf ibuf bias_ref aux aux sg13_lv_pmos w=8u l=1u ng=2

* control drivers, band 7
venable enable_n 0 0
xenable en enable_n aux 0 sg13g2_inv_1
vband0 band0_n 0 0
vband1 band1_n 0 0
vband2 band2_n 0 0
vband3 band3_n 0 {vdd}
xband0 b0 band0_n aux 0 sg13g2_inv_1
xband1 b1 band1_n aux 0 sg13g2_inv_1
xband2 b2 band2_n aux 0 sg13g2_inv_1
xband3 b3 band3_n aux 0 sg13g2_inv_1
vtune tune_source 0 0.55
rtune tune_source vtune 10k
xfilter vtune vc1 0 lf

xvco vdd 0 en ivco ibuf vtune b0 b1 b2 b3 outp outn clk vco

* start-up kick
ikick xvco.p xvco.n pulse(0 200u 0.1n 20p 20p 100p)

* div23_cml clock inputs
ilatch aux latch_gate 100u
xlatch_diode latch_gate latch_gate 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xlatch_tail1 latch_tail1 latch_gate 0 0 sg13_lv_nmos w=10u l=0.5u ng=5
xlatch_tail2 latch_tail2 latch_gate 0 0 sg13_lv_nmos w=10u l=0.5u ng=5
xclock1p latch1p outp latch_tail1 0 sg13_lv_nmos w=6u l=0.13u ng=2
xclock1n latch1n outn latch_tail1 0 sg13_lv_nmos w=6u l=0.13u ng=2
xclock2p latch2p outn latch_tail2 0 sg13_lv_nmos w=6u l=0.13u ng=2
xclock2n latch2n outp latch_tail2 0 sg13_lv_nmos w=6u l=0.13u ng=2
xload1p aux latch1p 0 rppd w=2u l=3u
xload1n aux latch1n 0 rppd w=2u l=3u
xload2p aux latch2p 0 rppd w=2u l=3u
xload2n aux latch2n 0 rppd w=2u l=3u

* div2_out clock input
xtspc1 tspc1 clk aux aux sg13_lv_pmos w=2u l=0.13u ng=1
xtspc2 tspc2 clk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xtspc3 tspc3 clk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
cwclk clk 0 5f

.save v(vdd) v(xvco.p) v(xvco.n) v(outp) v(outn) v(clk) v(vtune) v(xvco.xcore.tail) v(xvco.xbuf.cml_tail)
.save i(vsupply) @n.xvco.xcore.xtail.nsg13_lv_nmos[ids]

.control
option method=trap
set numdgt=6
tran 2p 12n 0 2p
let supply = v(vdd)[0]
set supply_level = "$&supply"
let vdiff = v(xvco.p) - v(xvco.n)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2

meas tran frequency_first when vdiff=0 rise=1 td=5n
meas tran frequency_last when vdiff=0 rise=21 td=5n
let f_osc = 20/(frequency_last - frequency_first)
print f_osc

* start-up to 90% of the settled amplitude
meas tran amplitude max vdiff from=9n to=12n
let threshold = 0.9*amplitude
meas tran t_grown when vdiff=$&threshold rise=1
let t_start = t_grown - 0.1n
print t_start

meas tran out_max max vout from=6n to=12n
meas tran out_min min vout from=6n to=12n
let out_swing = out_max - out_min
meas tran out_cm avg vcm from=6n to=12n
print out_swing
print out_cm

* duty from the first and eleventh clock periods
let half = supply/2
meas tran clock_rise1 when v(clk)=$&half rise=1 td=6n
meas tran clock_fall1 when v(clk)=$&half fall=1 td=$&clock_rise1
meas tran clock_rise11 when v(clk)=$&half rise=11 td=6n
meas tran clock_fall11 when v(clk)=$&half fall=1 td=$&clock_rise11
let clock_period = (clock_rise11 - clock_rise1)/10
let clk_duty = (clock_fall1 - clock_rise1 + clock_fall11 - clock_rise11)/(2*clock_period)
meas tran clk_high max v(clk) from=6n to=12n
meas tran clk_low min v(clk) from=6n to=12n
print clk_duty
print clk_high
print clk_low

meas tran i_core avg @n.xvco.xcore.xtail.nsg13_lv_nmos[ids] from=6n to=12n
meas tran i_supply avg i(vsupply) from=6n to=12n
let i_buf = -i_supply - i_core
print i_core
print i_buf

* largest voltage across a gate oxide
let stress_pair = abs(vdiff)
let stress_pmos = supply - v(xvco.p)
let stress_nmos = v(xvco.p) - v(xvco.xcore.tail)
let stress_varactor = abs(v(xvco.p) - v(vtune))
let stress_buffer = v(xvco.p) - v(xvco.xbuf.cml_tail)
meas tran pair_max max stress_pair from=6n to=12n
meas tran pmos_max max stress_pmos from=6n to=12n
meas tran nmos_max max stress_nmos from=6n to=12n
meas tran varactor_max max stress_varactor from=6n to=12n
meas tran buffer_max max stress_buffer from=6n to=12n
let oxide_max = pair_max
if pmos_max > oxide_max
  let oxide_max = pmos_max
end
if nmos_max > oxide_max
  let oxide_max = nmos_max
end
if varactor_max > oxide_max
  let oxide_max = varactor_max
end
if buffer_max > oxide_max
  let oxide_max = buffer_max
end
print oxide_max

* standby: tail off, no oscillation
destroy all
alter venable dc = $supply_level
tran 2p 6n 0 2p
let vdiff = v(xvco.p) - v(xvco.n)
meas tran standby_high max vdiff from=3n to=6n
meas tran standby_low min vdiff from=3n to=6n
let standby_swing = standby_high - standby_low
meas tran standby_supply avg i(vsupply) from=3n to=6n
let i_standby = -standby_supply
print standby_swing
print i_standby
.endc
.end
