precharge settling and leakage

.subckt ladderbias vdd iout
xm1 gate gate vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xm2 iout gate vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xr1 gate 0 0 rppd w=1u l=268.5u
.ends ladderbias

.subckt logicdrive pin out vdd
rsrc pin gate 1k
xbuf out gate vdd 0 sg13g2_buf_1
.ends logicdrive

vsup vdd 0 {vdd}
vcella vdda 0 {vdd}
vcelld vddd 0 {vdd}
vlow lo 0 0
vhigh hi 0 {vdd}
vstep step 0 pulse(0 {vdd} 0.5u 50p 50p 1 2)

* mid tap from 0 v, ladder off before the step
xbiasa vdd ila ladderbias
xpa0 lo a0 vdd logicdrive
xpa1 step a1 vdd logicdrive
xpca vdda 0 ila a0 a1 actrl ac1 precharge
xlfa actrl ac1 0 lf

* mid tap from vdd
xbiasb vdd ilb ladderbias
xpb0 lo b0 vdd logicdrive
xpb1 step b1 vdd logicdrive
xpcb vdd 0 ilb b0 b1 bctrl bc1 precharge
xlfb bctrl bc1 0 lf

* mid tap from the top of the window
xbiase vdd ile ladderbias
xpe0 lo e0 vdd logicdrive
xpe1 step e1 vdd logicdrive
xpce vdd 0 ile e0 e1 ectrl ec1 precharge
xlfe ectrl ec1 0 lf

* low tap to high tap
xbiasc vdd ilc ladderbias
xpc0 hi c0 vdd logicdrive
xpc1 step c1 vdd logicdrive
xpcc vdd 0 ilc c0 c1 cctrl cc1 precharge
xlfc cctrl cc1 0 lf

* released, vctrl forced
xbiasd vdd ild0 ladderbias
vsensed ild0 ild 0
xpd0 lo d0 vdd logicdrive
xpd1 lo d1 vdd logicdrive
xpcd vddd 0 ild d0 d1 dctrl dc1 precharge
xlfd dctrl dc1 0 lf
vforce dctrl 0 0.55

.ic v(actrl)=0 v(ac1)=0 v(bctrl)={vdd} v(bc1)={vdd} v(ectrl)=0.85 v(ec1)=0.85

.option method=trap
.tran 5n 12u

.control
run

* taps, bias and supply at the end
let last = length(time) - 1
let v_tap_low = v(xpcc.low)[last]
let v_tap_mid = v(xpca.mid)[last]
let v_tap_high = v(xpcc.top)[last]
let v_iladder_release = v(ild)[last]

* supply currents averaged, since trap rings point to point in a source's current
meas tran supply_mid avg i(vcella) from=10u to=12u
meas tran supply_release avg i(vcelld) from=10u to=12u
meas tran iladder_release avg i(vsensed) from=10u to=12u
let i_iladder_release = iladder_release
let i_supply_mid = -supply_mid
let i_supply_release = -supply_release

* settling to 1% of the tap
let mid_below = 0.99*v_tap_mid
let mid_above = 1.01*v_tap_mid
let high_below = 0.99*v_tap_high
meas tran cross_vctrl_up when v(actrl)=mid_below cross=last
meas tran cross_vc1_up when v(ac1)=mid_below cross=last
meas tran cross_vctrl_down when v(bctrl)=mid_above cross=last
meas tran cross_vc1_down when v(bc1)=mid_above cross=last
meas tran cross_vctrl_window when v(ectrl)=mid_above cross=last
meas tran cross_vc1_window when v(ec1)=mid_above cross=last
meas tran cross_vctrl_step when v(cctrl)=high_below cross=last
meas tran cross_vc1_step when v(cc1)=high_below cross=last
meas tran peak_up max v(ac1) from=0.5u to=12u
meas tran dip_down min v(bc1) from=0.5u to=12u

let t_settle_vctrl_up = cross_vctrl_up - 0.5u
let t_settle_vc1_up = cross_vc1_up - 0.5u
let t_settle_vctrl_down = cross_vctrl_down - 0.5u
let t_settle_vc1_down = cross_vc1_down - 0.5u
let t_settle_vctrl_window = cross_vctrl_window - 0.5u
let t_settle_vc1_window = cross_vc1_window - 0.5u
let t_settle_vctrl_step = cross_vctrl_step - 0.5u
let t_settle_vc1_step = cross_vc1_step - 0.5u
let overshoot_up = peak_up/v_tap_mid - 1
let overshoot_down = 1 - dip_down/v_tap_mid

echo "v_tap_low = $&v_tap_low"
echo "v_tap_mid = $&v_tap_mid"
echo "v_tap_high = $&v_tap_high"
echo "i_supply_mid = $&i_supply_mid"
echo "i_supply_release = $&i_supply_release"
echo "i_iladder_release = $&i_iladder_release"
echo "v_iladder_release = $&v_iladder_release"
echo "t_settle_vctrl_up = $&t_settle_vctrl_up"
echo "t_settle_vc1_up = $&t_settle_vc1_up"
echo "t_settle_vctrl_down = $&t_settle_vctrl_down"
echo "t_settle_vc1_down = $&t_settle_vc1_down"
echo "t_settle_vctrl_window = $&t_settle_vctrl_window"
echo "t_settle_vc1_window = $&t_settle_vc1_window"
echo "t_settle_vctrl_step = $&t_settle_vctrl_step"
echo "t_settle_vc1_step = $&t_settle_vc1_step"
echo "overshoot_up = $&overshoot_up"
echo "overshoot_down = $&overshoot_down"
* released leakage over the control window
dc vforce 0.25 0.85 0.01
let i_leak_release = vecmax(abs(i(vforce)))

echo "i_leak_release = $&i_leak_release"
.endc

.end
