cml2cmos duty cycle, delay and current at 1.8 and 1.9 GHz, driven by div23_cml

.param fin=3.8g tin={1/fin} swing=0.35 common={vdd-0.25} tedge=20p ten=4n

* supplies
vdd_conv vdd_conv 0 {vdd}
vdd vdd 0 {vdd}

* oscillator buffer stand-in into the first cell, which makes the real cml input
vclock_p clock_src_p 0 pwl(0 {common} 0.2n {common} {0.2n+tedge/2} {common+swing/2} {0.2n+tin/2-tedge/2} {common+swing/2}
+ {0.2n+tin/2+tedge/2} {common-swing/2} {0.2n+tin-tedge/2} {common-swing/2} {0.2n+tin+tedge/2} {common+swing/2}) r={0.2n+tedge/2}
vclock_n clock_src_n 0 pwl(0 {common} 0.2n {common} {0.2n+tedge/2} {common-swing/2} {0.2n+tin/2-tedge/2} {common-swing/2}
+ {0.2n+tin/2+tedge/2} {common+swing/2} {0.2n+tin-tedge/2} {common+swing/2} {0.2n+tin+tedge/2} {common-swing/2}) r={0.2n+tedge/2}
rclock_p clock_src_p clock_p 200
rclock_n clock_src_n clock_n 200
iref bias_ref 0 20u
xmbias_ref bias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmbias_out ibias bias_ref vdd vdd sg13_lv_pmos w=4u l=1u ng=2
ven en_src 0 pwl(0 0 {ten} 0 {ten+30p} {vdd})
xen en en_src vdd 0 sg13g2_buf_1
xfirst vdd 0 en ibias clock_p clock_n 0 0 modout inp inn div23_cml

* converter and the next cell's clock input
xdut vdd_conv 0 en inp inn out cml2cmos
xnext next_in out vdd 0 sg13g2_inv_8 $ about the 14 um of gate on the div23 clock input
cwout out 0 3f

.option method=trap
.tran 1p 12n 0 2p

.control
foreach freq 3.6e9 3.8e9
  alterparam fin = $freq
  reset
  run
  let half = 0.5 * v(vdd)[0]
  let in_diff = v(inp) - v(inn)
  unlet in0 r0 f0 r4 f4 in_fall i_conv reset_level i_reset
  meas tran reset_level avg v(out) from=1n to=3.5n
  meas tran i_reset avg i(vdd_conv) from=1n to=3.5n
  meas tran in0 when in_diff=0 rise=1 from=8n
  meas tran r0 when v(out)=$&half rise=1 from=$&in0
  meas tran f0 when v(out)=$&half fall=1 from=$&r0
  meas tran r4 when v(out)=$&half rise=5 from=$&in0
  meas tran f4 when v(out)=$&half fall=5 from=$&r0
  meas tran in_fall when in_diff=0 fall=last to=$&f0
  meas tran i_conv avg i(vdd_conv) from=$&r0 to=$&r4
  let period = (r4 - r0) / 4
  let duty = 100 * ((f4 - r4) + (f0 - r0)) / 2 / period
  let rise_delay = (r0 - in0) * 1e12
  let fall_delay = (f0 - in_fall) * 1e12
  let current = -i_conv * 1e3
  let tag = floor($freq / 2e7 + 0.5)
  set tag = "$&tag"
  let out_ghz = 1e-9 / period
  echo "out_ghz_f$tag = $&out_ghz"
  echo "duty_pct_f$tag = $&duty"
  echo "delay_rise_ps_f$tag = $&rise_delay"
  echo "delay_fall_ps_f$tag = $&fall_delay"
  echo "current_ma_f$tag = $&current"
  echo "reset_out_v_f$tag = $&reset_level"
  let current = -i_reset * 1e6
  echo "reset_current_ua_f$tag = $&current"
end
.endc

.end
