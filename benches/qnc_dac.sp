qnc dac charge per window against the pump, over codes and q

.param periods=8 tvco={1/3.7g} tref=8n tedge=30p twindow=1.5n

* supplies
vdd vdd 0 {vdd}
vdd_dac vdd_dac 0 {vdd}

* bias cell, the pump from ipump and the dac from the ladder's equal mirror
ven en_src 0 {vdd}
ren en_src en_in 1k
xen en en_in vdd 0 sg13g2_buf_1
xbias vdd 0 en ipump iladder ivco icml ibuf bias
xmvco ivco ivco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 $ copy of the core's tail diode
xmcml icml icml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 $ diode of the first divider cell
xmbuf ibuf ibuf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 $ copy of the buffer's tail diode

* code through kit buffers, shared by pump and dac as the calibration drives them
vcode0 code0_src 0 0
vcode1 code1_src 0 0
vcode2 code2_src 0 0
vcode3 code3_src 0 0
rcode0 code0_src code0_in 1k
rcode1 code1_src code1_in 1k
rcode2 code2_src code2_in 1k
rcode3 code3_src code3_in 1k
xcode0 icp0 code0_in vdd 0 sg13g2_buf_1
xcode1 icp1 code1_in vdd 0 sg13g2_buf_1
xcode2 icp2 code2_in vdd 0 sg13g2_buf_1
xcode3 icp3 code3_in vdd 0 sg13g2_buf_1

* q through kit buffers
vq0 q0_src 0 0
vq1 q1_src 0 0
vq2 q2_src 0 0
vq3 q3_src 0 0
vq4 q4_src 0 0
vq5 q5_src 0 0
rq0 q0_src q0_in 1k
rq1 q1_src q1_in 1k
rq2 q2_src q2_in 1k
rq3 q3_src q3_in 1k
rq4 q4_src q4_in 1k
rq5 q5_src q5_in 1k
xq0 q0 q0_in vdd 0 sg13g2_buf_1
xq1 q1 q1_in vdd 0 sg13g2_buf_1
xq2 q2 q2_in vdd 0 sg13g2_buf_1
xq3 q3 q3_in vdd 0 sg13g2_buf_1
xq4 q4 q4_in vdd 0 sg13g2_buf_1
xq5 q5 q5_in vdd 0 sg13g2_buf_1

* window of m oscillator periods from a kit buffer
vwindow window_src 0 pulse(0 {vdd} {twindow} {tedge} {tedge} {periods*tvco-tedge} {tref})
rwindow window_src window_in 1k
xwindow window window_in vdd 0 sg13g2_buf_2

* up and dn from kit inverters, as the detector drives them
vup up_src 0 0
rup up_src up_in 1k
xup_first upb up_in vdd 0 sg13g2_inv_2
xup_second up upb vdd 0 sg13g2_inv_2
vdn dn_src 0 0
rdn dn_src dn_in 1k
xdn_first dnb dn_in vdd 0 sg13g2_inv_2
xdn_second dn dnb vdd 0 sg13g2_inv_2

xcp vdd 0 en up upb dn dnb ipump icp0 icp1 icp2 icp3 out cp
xdut vdd_dac 0 en iladder icp0 icp1 icp2 icp3 q0 q1 q2 q3 q4 q5 window out qnc_dac

* control voltage held by a source
vout out 0 0.55

.control
set num_threads=1
option method=trap
op
set vsupply = $&v(vdd)
let half = $vsupply / 2
set half = $&half

set gain_max = 0
set offset_max = 0
set inl_max = 0
foreach cc 00 08 15
  let code = $cc
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  alter vcode0 dc = $&b0 * $vsupply
  alter vcode1 dc = $&b1 * $vsupply
  alter vcode2 dc = $&b2 * $vsupply
  alter vcode3 dc = $&b3 * $vsupply

  * pump currents and the idle current at the same code
  alter vup dc = $vsupply
  op
  set current_up = $&i(vout)
  alter vup dc = 0
  alter vdn dc = $vsupply
  op
  let current_dn = -i(vout)
  set current_dn = $&current_dn
  alter vdn dc = 0
  op
  set idle = $&i(vout)
  let p_dac = -v(vdd_dac) * i(vdd_dac) * 1e6
  let up_ua = $current_up * 1e6
  let dn_ua = $current_dn * 1e6
  echo "icp_up_ua_c{$cc} = $&up_ua"
  echo "icp_dn_ua_c{$cc} = $&dn_ua"
  echo "p_dac_uw_c{$cc} = $&p_dac"

  * charge of one window, net of the idle current over the reference period
  * the charges of q = 0, 1, 16, 31, -1, -16, -32 are kept in that order in variables, since each run starts a new plot
  set slot = 0
  foreach qq 0 1 16 31 -1 -16 -32
    let word = $qq + 64 * ($qq lt 0)
    let k0 = word % 2
    let k1 = floor(word / 2) % 2
    let k2 = floor(word / 4) % 2
    let k3 = floor(word / 8) % 2
    let k4 = floor(word / 16) % 2
    let k5 = floor(word / 32) % 2
    alter vq0 dc = $&k0 * $vsupply
    alter vq1 dc = $&k1 * $vsupply
    alter vq2 dc = $&k2 * $vsupply
    alter vq3 dc = $&k3 * $vsupply
    alter vq4 dc = $&k4 * $vsupply
    alter vq5 dc = $&k5 * $vsupply
    tran 5p 9.6n
    meas tran charge integ i(vout) from=1n to=9n
    meas tran width trig v(window) val=$half rise=1 targ v(window) val=$half fall=1
    let net = (charge - $idle * 8e-9) * 1e15
    set charge_$slot = $&net
    let next = $slot + 1
    set slot = $&next
    set width = $&width
    echo "charge_fc_c{$cc}_q{$qq} = $&net"
  end

  * per-lsb gain of each sign against the pump's current in the same direction
  let lsb_up = ($charge_3 - $charge_0) / 31
  let lsb_dn = ($charge_0 - $charge_6) / 32
  let ideal_up = $current_up * $width / 128 * 1e15
  let ideal_dn = $current_dn * $width / 128 * 1e15
  let gain_up = 100 * (lsb_up / ideal_up - 1)
  let gain_dn = 100 * (lsb_dn / ideal_dn - 1)
  let width_ps = $width * 1e12
  echo "window_ps_c{$cc} = $&width_ps"
  echo "gain_error_up_pct_c{$cc} = $&gain_up"
  echo "gain_error_dn_pct_c{$cc} = $&gain_dn"
  let gain_worst = gain_up
  if abs(gain_dn) > abs(gain_up)
    let gain_worst = gain_dn
  end
  echo "gain_error_pct_c{$cc} = $&gain_worst"
  let gain_abs = abs(gain_worst)
  if gain_abs > $gain_max
    set gain_max = $&gain_abs
  end
  let offset = $charge_0
  echo "offset_fc_c{$cc} = $&offset"
  let offset_abs = abs(offset)
  if offset_abs > $offset_max
    set offset_max = $&offset_abs
  end

  * inl against the line of each sign through zero and full scale
  let inl_p1 = abs(($charge_1 - $charge_0 - lsb_up) / lsb_up)
  let inl_p16 = abs(($charge_2 - $charge_0 - 16 * lsb_up) / lsb_up)
  let inl_m1 = abs(($charge_4 - $charge_0 + lsb_dn) / lsb_dn)
  let inl_m16 = abs(($charge_5 - $charge_0 + 16 * lsb_dn) / lsb_dn)
  let inl = inl_p1
  if inl_p16 > inl
    let inl = inl_p16
  end
  if inl_m1 > inl
    let inl = inl_m1
  end
  if inl_m16 > inl
    let inl = inl_m16
  end
  echo "inl_lsb_c{$cc} = $&inl"
  if inl > $inl_max
    set inl_max = $&inl
  end
end
echo "gain_error_pct_max = $gain_max"
echo "offset_fc_max = $offset_max"
echo "inl_lsb_max = $inl_max"
.endc

.end
