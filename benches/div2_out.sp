div2_out at 3.76 and 4.0 GHz into the 0.3 pF clock tree

.param fin=3.76g
.csparam vddc={vdd}

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.05n {vdd})

* oscillator stand-in, ac-coupled into a self-biased inverter
vosc osc 0 sin(0.6 0.4 {fin})
rosc osc osc_r 200
cac osc_r bias_in 200f
xbuffer clk bias_in vdd 0 sg13g2_inv_4
rfeedback clk bias_in 20k

* divider into the clock-tree load
vdut vdd vdd_dut 0
xdut vdd_dut 0 en clk clk_out div2_out
cload clk_out 0 0.3p

.option method=trap
.tran 2p 15n

.control
let half = vddc/2
let low = 0.1*vddc
let high = 0.9*vddc
foreach tag 376 400
  set frequency = "{$tag}e7"
  alterparam fin=$frequency
  reset
  run
  let tin = 1e-7/$tag

  * held low before en
  meas tran stopped max v(clk_out) from=0.2n to=0.95n

  * period, duty cycle and edges
  meas tran edge_a when v(clk_out)=half rise=10
  meas tran edge_b when v(clk_out)=half rise=18
  meas tran fall_a when v(clk_out)=half fall=10
  meas tran rise_time trig v(clk_out) val=low rise=12 targ v(clk_out) val=high rise=12
  meas tran fall_time trig v(clk_out) val=high fall=12 targ v(clk_out) val=low fall=12
  meas tran supply avg i(vdut) from=$&edge_a to=$&edge_b
  let period = (edge_b - edge_a)/8
  let ratio = period/tin
  let high_time = fall_a - edge_a
  if high_time < 0
    let high_time = high_time + period
  end
  let duty_pct = 100*high_time/period
  let rise_ps = rise_time*1e12
  let fall_ps = fall_time*1e12
  let current_ma = supply*1e3
  let power_mw = current_ma*vddc
  echo "stopped_v_$tag = $&stopped"
  echo "ratio_$tag = $&ratio"
  echo "duty_pct_$tag = $&duty_pct"
  echo "rise_ps_$tag = $&rise_ps"
  echo "fall_ps_$tag = $&fall_ps"
  echo "current_ma_$tag = $&current_ma"
  echo "power_mw_$tag = $&power_mw"
end
.endc
.end
