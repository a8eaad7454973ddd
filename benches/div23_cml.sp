div23_cml division, current, delay and modin window at 3.76 and 4.0 GHz

.param fin=4g tin={1/fin} swing=0.35 common={vdd-0.25} tedge=20p
.param ten=4n pbit=0 tmod=1u

* supplies
vdd_cell vdd_cell 0 {vdd}
vdd_conv vdd_conv 0 {vdd}
vdd vdd 0 {vdd}

* oscillator buffer stand-in: 350 mV a side about vdd - 0.25 V through 200 Ohm, 20 ps edges
vclock_p clock_src_p 0 pwl(0 {common} 0.2n {common} {0.2n+tedge/2} {common+swing/2} {0.2n+tin/2-tedge/2} {common+swing/2}
+ {0.2n+tin/2+tedge/2} {common-swing/2} {0.2n+tin-tedge/2} {common-swing/2} {0.2n+tin+tedge/2} {common+swing/2}) r={0.2n+tedge/2}
vclock_n clock_src_n 0 pwl(0 {common} 0.2n {common} {0.2n+tedge/2} {common-swing/2} {0.2n+tin/2-tedge/2} {common-swing/2}
+ {0.2n+tin/2+tedge/2} {common+swing/2} {0.2n+tin-tedge/2} {common+swing/2} {0.2n+tin+tedge/2} {common-swing/2}) r={0.2n+tedge/2}
rclock_p clock_src_p inp 200
rclock_n clock_src_n inn 200

* icml through a kit pmos mirror, as the bias cell delivers it
iref bias_ref 0 20u
xmbias_ref bias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmbias_out ibias bias_ref vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* controls through kit buffers
* modin stands in for the second cell's modout: high for one output period in every two, as when that cell divides by two
ven en_src 0 pwl(0 0 {ten} 0 {ten+30p} {vdd})
xen en en_src vdd 0 sg13g2_buf_1
vp p_src 0 {pbit*vdd}
xp p p_src vdd 0 sg13g2_buf_1
vmod mod_src 0 pwl(0 0 {tmod-10p} 0 {tmod+10p} {vdd} {tmod+2*tin-10p} {vdd} {tmod+2*tin+10p} 0 {tmod+(4+pbit)*tin-10p} 0) r={tmod-10p}
xmod modin mod_src vdd 0 sg13g2_buf_1

* cell, converter and the next cell's clock input
xdut vdd_cell 0 en ibias inp inn modin p modout outp outn div23_cml
xconv vdd_conv 0 en outp outn clock2 cml2cmos
xnext next_in clock2 vdd 0 sg13g2_inv_8 $ about the 14 um of gate on the div23 clock input
cwclock2 clock2 0 3f

.option method=trap
.tran 1p 12.5n 0 2p

.control
set window_runs = 0
set early = 1e6
set late = -1e6

* division at both input frequencies
foreach freq 3.76e9 4e9
  foreach bit 0 1
    alterparam fin = $freq
    alterparam pbit = $bit
    let tag0 = floor($freq / 1e7 + 0.5)
    set tag0 = "$&tag0"
    alterparam tmod = 1u
    reset
    run
    let half = 0.5 * v(vdd)[0]
    set half = "$&half"
    if $bit eq 0
      if $tag0 eq 376
        unlet i_standby
        meas tran i_standby avg i(vdd_cell) from=1n to=3.5n
        let current = -i_standby * 1e6
        echo "standby_current_ua = $&current"
      end
    end
    let out_diff = v(outp) - v(outn)
    unlet tfirst
    meas tran tfirst when out_diff=0 rise=1 from=7n
    set tfirst = "$&tfirst"
    let start = tfirst + 250e-12
    alterparam tmod = $&start
    reset
    run
    let out_diff = v(outp) - v(outn)
    let clock_diff = v(inp) - v(inn)
    let tin = 1 / $freq
    let from_edge = $tfirst - 20e-12
    unlet e0 e1 e2 e3 e4 clock_in clock2_rise
    meas tran e0 when out_diff=0 rise=1 from=$&from_edge
    meas tran e1 when out_diff=0 rise=2 from=$&from_edge
    meas tran e2 when out_diff=0 rise=3 from=$&from_edge
    meas tran e3 when out_diff=0 rise=4 from=$&from_edge
    meas tran e4 when out_diff=0 rise=5 from=$&from_edge
    meas tran clock_in when clock_diff=0 rise=last to=$&e1
    meas tran clock2_rise when v(clock2)=$half rise=1 from=$&e1
    let first = (e1 - e0) / tin
    let second = (e2 - e1) / tin
    let third = (e3 - e2) / tin
    let fourth = (e4 - e3) / tin
    let tag = floor($freq / 1e7 + 0.5)
    set tag = "$&tag"
    unlet i_cell i_conv
    meas tran i_cell avg i(vdd_cell) from=$&e0 to=$&e4
    meas tran i_conv avg i(vdd_conv) from=$&e0 to=$&e4
    if $bit eq 0
      let div_p0 = (first + second + third + fourth) / 4
      echo "div_p0_f$tag = $&div_p0"
      let current = -i_cell * 1e3
      echo "cell_ma_p0_f$tag = $&current"
      let current = -i_conv * 1e3
      echo "cml2cmos_ma_p0_f$tag = $&current"
      let delay = (e1 - clock_in) * 1e12
      echo "delay_in_out_ps_f$tag = $&delay"
      let delay = (clock2_rise - clock_in) * 1e12
      echo "delay_in_clock2_ps_f$tag = $&delay"
    else
      let div_p1 = (second + fourth) / 2
      let div_p1_other = (first + third) / 2
      echo "div_p1_f$tag = $&div_p1"
      echo "div_p1_other_f$tag = $&div_p1_other"
      let current = -i_cell * 1e3
      echo "cell_ma_p1_f$tag = $&current"
    end
  end
end

* modin window at 4.0 GHz, p high: the modin edge is moved across the output period in 50 ps steps
alterparam fin = 4e9
alterparam pbit = 1
alterparam tmod = 1u
reset
run
let out_diff = v(outp) - v(outn)
unlet tfirst
meas tran tfirst when out_diff=0 rise=1 from=7n
set tfirst = "$&tfirst"
set step = 0
repeat 14
  let start = $tfirst - 50e-12 + $step * 50e-12
  alterparam tmod = $&start
  reset
  run
  let out_diff = v(outp) - v(outn)
  let tin = 0.25e-9
  let from_edge = $tfirst - 20e-12
  unlet e0 e1 e2 e3 e4 modin_rise
  meas tran e0 when out_diff=0 rise=1 from=$&from_edge
  meas tran e1 when out_diff=0 rise=2 from=$&from_edge
  meas tran e2 when out_diff=0 rise=3 from=$&from_edge
  meas tran e3 when out_diff=0 rise=4 from=$&from_edge
  meas tran e4 when out_diff=0 rise=5 from=$&from_edge
  meas tran modin_rise when v(modin)=$half rise=1 from=$&from_edge
  let offset = (modin_rise - e0) * 1e12
  let error = abs((e1 - e0) / tin - 2) + abs((e2 - e1) / tin - 3) + abs((e3 - e2) / tin - 2) + abs((e4 - e3) / tin - 3)
  if error < 0.1
    if offset < $early
      set early = "$&offset"
    end
    if offset > $late
      set late = "$&offset"
    end
    let runs = $window_runs + 1
    set window_runs = "$&runs"
  end
  let next = $step + 1
  set step = "$&next"
end
echo "modin_window_runs = $window_runs"
if $window_runs > 0
  echo "modin_early_ps = $early"
  echo "modin_late_ps = $late"
end
.endc

.end
