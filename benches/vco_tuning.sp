vco tuning curves

.include $ROOT/spice/vco.sp

vsupply vdd 0 {vdd}
vauxiliary aux 0 {vdd}

* bias mirror
xreference bias_ref bias_ref aux aux sg13_lv_pmos w=4u l=1u ng=1
xrreference bias_ref 0 0 rppd w=0.5u l=117u
xmirror_vco ivco bias_ref aux aux sg13_lv_pmos w=20u l=1u ng=5
xmirror_buf ibuf bias_ref aux aux sg13_lv_pmos w=8u l=1u ng=2

* control drivers
venable enable_n 0 0
xenable en enable_n aux 0 sg13g2_inv_1
vband0 band0_n 0 0
vband1 band1_n 0 0
vband2 band2_n 0 0
vband3 band3_n 0 0
xband0 b0 band0_n aux 0 sg13g2_inv_1
xband1 b1 band1_n aux 0 sg13g2_inv_1
xband2 b2 band2_n aux 0 sg13g2_inv_1
xband3 b3 band3_n aux 0 sg13g2_inv_1
vtune tune_source 0 0.55
* 10 ohm, so that the charge the starting varactor displaces onto vtune does not move it during the counts
rtune tune_source vtune 10
xfilter vtune vc1 0 lf

xvco vdd 0 en ivco ibuf vtune b0 b1 b2 b3 outp outn clk vco

* start-up kick
ikick xvco.p xvco.n pulse(0 1m 0.1n 20p 20p 100p)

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

.save v(vdd) v(xvco.p) v(xvco.n)

.control
option method=trap
set numdgt=9

* count window
* Ten periods are counted from 6.5 ns, after the tail gate has recovered from the step that start-up
* couples into it, and the settling run below checks the count against a late one.
* The stop leaves room for ten periods down to 2.75 GHz.
set count_start = 6.5n
set count_stop = 10.5n

let frequency = vector(7)
op
let supply = v(vdd)
set supply_level = "$&supply"

foreach band 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let code = $band
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let level0 = $supply_level*(1 - bit0)
  let level1 = $supply_level*(1 - bit1)
  let level2 = $supply_level*(1 - bit2)
  let level3 = $supply_level*(1 - bit3)
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3

  let const.frequency = vector(7)*0
  set k = 0
  foreach tune 0.25 0.35 0.45 0.55 0.65 0.75 0.85
    alter vtune dc = $tune
    tran 4.5p $count_stop 0 4.5p
    let vdiff = v(xvco.p) - v(xvco.n)
    meas tran first when vdiff=0 rise=1 td=$count_start
    meas tran last when vdiff=0 rise=11 td=$count_start
    let f_b{$band}_v{$k} = 10/(last - first)
    print f_b{$band}_v{$k}
    let const.frequency[$k] = f_b{$band}_v{$k}

    destroy all
    let k = $k + 1
    set k = "$&k"
  end

  * a failed count leaves a zero here rather than the last band's value
  if frequency[2] > 0 & frequency[4] > 0
    let kvco_b{$band} = (frequency[4] - frequency[2])/0.2
    print kvco_b{$band}
  else
    echo Error: band $band has no frequency near mid
  end

  * local gain of each 0.1 V segment
  set segment = 0
  foreach upper 1 2 3 4 5 6
    let lower = $upper - 1
    if frequency[$&lower] > 0 & frequency[$upper] > 0
      let kvco_b{$band}_s{$segment} = (frequency[$upper] - frequency[$&lower])/0.1
      print kvco_b{$band}_s{$segment}
    else
      echo Error: band $band has no frequency at segment $segment
    end
    let segment = $segment + 1
    set segment = "$&segment"
  end
end

* settling, currents and common mode at band 8, mid control
* Saving the tail's drain current slows every step, so it is saved for this one run only.
alter vband0 dc = $supply_level
alter vband1 dc = $supply_level
alter vband2 dc = $supply_level
alter vband3 dc = 0
alter vtune dc = 0.55
save v(xvco.p) v(xvco.n) i(vsupply) @n.xvco.xcore.xtail.nsg13_lv_nmos[ids]
tran 4.5p 28.5n 0 4.5p
let vdiff = v(xvco.p) - v(xvco.n)
meas tran early_first when vdiff=0 rise=1 td=$count_start
meas tran early_last when vdiff=0 rise=11 td=$count_start
meas tran late_first when vdiff=0 rise=1 td=25n
meas tran late_last when vdiff=0 rise=11 td=25n
let f_early = 10/(early_last - early_first)
let f_late = 10/(late_last - late_first)
let settling = (f_late - f_early)/f_late
print f_early
print f_late
print settling

meas tran i_core avg @n.xvco.xcore.xtail.nsg13_lv_nmos[ids] from=25n to=28.5n
meas tran i_supply avg i(vsupply) from=25n to=28.5n
let i_buf = -i_supply - i_core
print i_core
print i_buf
let common = (v(xvco.p) + v(xvco.n))/2
meas tran tank_cm avg common from=25n to=28.5n
.endc
.end
