bias output currents, power, standby and start-up

* supplies
vsupply vdd 0 pwl(0 0 10n 0 110n {vdd})
vnext vdd_next 0 pwl(0 0 10n 0 110n {vdd})
venable en_src 0 pwl(0 0 10n 0 110n {vdd})
renable en_src en_in 1k
xenable en en_in vdd 0 sg13g2_buf_1

vlevel level 0 {vdd}
xdut vdd 0 en pump iladder vco cml buf bias

* loads, each output through a zero-volt ammeter
vpump pump pump_load 0
xmpump_top pump_load pump_load pump_low 0 sg13_lv_nmos w=9u l=1u ng=18 $ copy of the pump's stacked input diode
xmpump_bottom pump_low pump_low 0 0 sg13_lv_nmos w=9u l=1u ng=18
vladder iladder ladder_load 0
* the precharge cell has its own supply, so p_bias and p_standby hold the bias cell alone
vpre0 pre0_src 0 0
vpre1 pre1_src 0 {vdd}
rpre0 pre0_src pre0_gate 1k
rpre1 pre1_src pre1_gate 1k
xpre0 pre0 pre0_gate vdd_next 0 sg13g2_buf_1
xpre1 pre1 pre1_gate vdd_next 0 sg13g2_buf_1
xprecharge vdd_next 0 ladder_load pre0 pre1 vctrl vc1 precharge
xfilter vctrl vc1 0 lf
vvco vco vco_load 0
xmvco vco_load vco_load 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 $ copy of the core's tail diode
vcml cml cml_load 0
xmcml cml_load cml_load 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 $ diode of the first divider cell
vbuf buf buf_load 0
xmbuf buf_load buf_load 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 $ copy of the buffer's tail diode

.control
set num_threads=1
* gear here, because trap leaves a slowly decaying error on the diode loads after the enable step
option method=gear

* currents and power
op
set vsupply = $&v(level)
alter @vsupply[pwl] = [ 0 $vsupply ]
alter @venable[pwl] = [ 0 $vsupply ]
alter @vnext[pwl] = [ 0 $vsupply ]
op
echo "i_pump = $&i(vpump)"
echo "i_ladder = $&i(vladder)"
echo "i_vco = $&i(vvco)"
echo "i_cml = $&i(vcml)"
echo "i_buf = $&i(vbuf)"
let p_bias = -v(vdd) * i(vsupply)
echo "p_bias = $&p_bias"
echo "v_pump = $&v(pump)"
echo "v_ladder = $&v(iladder)"
set final_vpump = $&i(vpump)
set final_vladder = $&i(vladder)
set final_vvco = $&i(vvco)
set final_vcml = $&i(vcml)
set final_vbuf = $&i(vbuf)

* standby, filter released and then precharged to mid
alter @venable[pwl] = [ 0 0 ]
alter vpre1 dc=0
op
let i_standby = -i(vsupply)
let p_standby = v(vdd) * i_standby
echo "i_standby = $&i_standby"
echo "p_standby = $&p_standby"
echo "i_ladder_release = $&i(vladder)"
echo "v_ladder_release = $&v(iladder)"
let off = abs(i(vpump)) + abs(i(vvco)) + abs(i(vcml)) + abs(i(vbuf))
echo "i_off_sum = $&off"
alter vpre1 dc=$vsupply
op
let i_standby_precharge = -i(vsupply)
echo "i_standby_precharge = $&i_standby_precharge"
echo "i_ladder_standby = $&i(vladder)"

* start-up from power-up
* the supply and enable ramp together from 10 ns to 110 ns; every output must come within 1% of its static value
alter @vsupply[pwl] = [ 0 0 10n 0 110n $vsupply ]
alter @venable[pwl] = [ 0 0 10n 0 110n $vsupply ]
alter @vnext[pwl] = [ 0 0 10n 0 110n $vsupply ]
tran 0.5n 1.2u
let error = abs(i(vpump) / $final_vpump - 1)
meas tran settle_pump when error=0.01 cross=last
let error = abs(i(vladder) / $final_vladder - 1)
meas tran settle_ladder when error=0.01 cross=last
let error = abs(i(vvco) / $final_vvco - 1)
meas tran settle_vco when error=0.01 cross=last
let error = abs(i(vcml) / $final_vcml - 1)
meas tran settle_cml when error=0.01 cross=last
let error = abs(i(vbuf) / $final_vbuf - 1)
meas tran settle_buf when error=0.01 cross=last
let t_start = max(max(max(max(settle_pump, settle_ladder), settle_vco), settle_cml), settle_buf) - 10n
echo "t_start = $&t_start"

* enable from standby
alter @vsupply[pwl] = [ 0 $vsupply ]
alter @vnext[pwl] = [ 0 $vsupply ]
alter @venable[pwl] = [ 0 0 10n 0 10.03n $vsupply ]
tran 0.1n 300n
let error = abs(i(vvco) / $final_vvco - 1)
meas tran settle_enable_vco when error=0.01 cross=last
let error = abs(i(vpump) / $final_vpump - 1)
meas tran settle_enable_pump when error=0.01 cross=last
let t_enable = max(settle_enable_vco, settle_enable_pump) - 10n
echo "t_enable = $&t_enable"
.endc

.end
