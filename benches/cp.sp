cp currents over codes and window, pulse charge, standby and enable

* supplies
vdd_cp vdd_cp 0 {vdd}
vdd vdd 0 {vdd}

* pump bias through a kit pmos mirror, as the bias cell delivers it
iref bias_ref 0 10u
xmbias_ref bias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xmbias_out ibias bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=2

* control inputs through kit buffers
ven en_src 0 pwl(0 {vdd})
ren en_src en_in 1k
xen en en_in vdd 0 sg13g2_buf_1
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

* up and dn from kit inverters, as the detector drives them
vup up_src 0 pulse(0 0 4n 30p 30p 1n 8n)
rup up_src up_in 1k
xup_first upb up_in vdd 0 sg13g2_inv_2
xup_second up upb vdd 0 sg13g2_inv_2
vdn dn_src 0 pulse(0 0 4n 30p 30p 1n 8n)
rdn dn_src dn_in 1k
xdn_first dnb dn_in vdd 0 sg13g2_inv_2
xdn_second dn dnb vdd 0 sg13g2_inv_2

xdut vdd_cp 0 en up upb dn dnb ibias icp0 icp1 icp2 icp3 out cp

* control voltage held by a source
vout out 0 0.55

.control
set num_threads=1
option method=trap
op
set vsupply = $&v(vdd)
let half = $vsupply / 2
set half = $&half

* static currents
set mismatch_max = 0
set flat_max = 0
foreach cc 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let code = $cc
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  alter vcode0 dc = $&b0 * $vsupply
  alter vcode1 dc = $&b1 * $vsupply
  alter vcode2 dc = $&b2 * $vsupply
  alter vcode3 dc = $&b3 * $vsupply
  set up_low = 1
  set up_high = 0
  foreach k 0 1 2 3 4
    let level = 0.25 + 0.15 * $k
    alter vout dc = $&level
    alter @vup[pulse] = [ $vsupply $vsupply 4n 30p 30p 1n 8n ]
    alter @vdn[pulse] = [ 0 0 4n 30p 30p 1n 8n ]
    op
    set current_up = $&i(vout)
    alter @vup[pulse] = [ 0 0 4n 30p 30p 1n 8n ]
    alter @vdn[pulse] = [ $vsupply $vsupply 4n 30p 30p 1n 8n ]
    op
    let current_dn = -i(vout)
    set current_dn = $&current_dn
    echo "iup_c{$cc}_v{$k} = $current_up"
    echo "idn_c{$cc}_v{$k} = $current_dn"
    let mismatch = 200 * abs($current_up - $current_dn) / ($current_up + $current_dn)
    if mismatch > $mismatch_max
      set mismatch_max = $&mismatch
    end
    if $current_up < $up_low
      set up_low = $current_up
    end
    if $current_up > $up_high
      set up_high = $current_up
    end
  end
  let flat = 200 * ($up_high - $up_low) / ($up_high + $up_low)
  if flat > $flat_max
    set flat_max = $&flat
  end
end
echo "mismatch_pct_max = $mismatch_max"
echo "up_flatness_pct_max = $flat_max"

* power at code 8, idle, mid window
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $vsupply
alter vout dc = 0.55
alter @vup[pulse] = [ 0 0 4n 30p 30p 1n 8n ]
alter @vdn[pulse] = [ 0 0 4n 30p 30p 1n 8n ]
op
let p_pump = -v(vdd_cp) * i(vdd_cp)
echo "p_pump = $&p_pump"

* standby leakage
alter @ven[pwl] = [ 0 0 ]
set off_max = 0
foreach level 0.25 0.85
  alter vout dc = $level
  foreach drive 0 $vsupply
    alter @vup[pulse] = [ $drive $drive 4n 30p 30p 1n 8n ]
    alter @vdn[pulse] = [ $drive $drive 4n 30p 30p 1n 8n ]
    op
    let leak = abs(i(vout))
    if leak > $off_max
      set off_max = $&leak
    end
  end
end
echo "i_off_max = $off_max"
alter @ven[pwl] = [ 0 $vsupply ]
alter vout dc = 0.55

* static reference for the pulses
alter @vup[pulse] = [ $vsupply $vsupply 4n 30p 30p 1n 8n ]
alter @vdn[pulse] = [ 0 0 4n 30p 30p 1n 8n ]
op
set static_up = $&i(vout)
alter @vup[pulse] = [ 0 0 4n 30p 30p 1n 8n ]
alter @vdn[pulse] = [ $vsupply $vsupply 4n 30p 30p 1n 8n ]
op
let static_dn = -i(vout)
set static_dn = $&static_dn

* charge per 125 MHz pulse
* the second pulse of each run is integrated over its whole period; its width is read at half supply on the cell's input
alter @vup[pulse] = [ 0 $vsupply 4n 30p 30p 1n 8n ]
alter @vdn[pulse] = [ 0 0 4n 30p 30p 1n 8n ]
tran 5p 18n
meas tran charge_up_short integ i(vout) from=10n to=18n
meas tran width_up_short trig v(up) val=$half rise=2 targ v(up) val=$half fall=2
set charge_up_short = $&charge_up_short
set width_up_short = $&width_up_short

alter @vup[pulse] = [ 0 $vsupply 4n 30p 30p 2n 8n ]
tran 5p 18n
meas tran charge_up_long integ i(vout) from=10n to=18n
meas tran width_up_long trig v(up) val=$half rise=2 targ v(up) val=$half fall=2
set charge_up_long = $&charge_up_long
set width_up_long = $&width_up_long

alter @vup[pulse] = [ 0 0 4n 30p 30p 1n 8n ]
alter @vdn[pulse] = [ 0 $vsupply 4n 30p 30p 1n 8n ]
tran 5p 18n
meas tran charge_dn_short integ i(vout) from=10n to=18n
meas tran width_dn_short trig v(dn) val=$half rise=2 targ v(dn) val=$half fall=2
set charge_dn_short = $&charge_dn_short
set width_dn_short = $&width_dn_short

alter @vdn[pulse] = [ 0 $vsupply 4n 30p 30p 2n 8n ]
tran 5p 18n
meas tran charge_dn_long integ i(vout) from=10n to=18n
meas tran width_dn_long trig v(dn) val=$half rise=2 targ v(dn) val=$half fall=2
set charge_dn_long = $&charge_dn_long
set width_dn_long = $&width_dn_long

alter @vup[pulse] = [ 0 $vsupply 4n 30p 30p 1n 8n ]
alter @vdn[pulse] = [ 0 $vsupply 4n 30p 30p 1n 8n ]
tran 5p 18n
meas tran charge_both integ i(vout) from=10n to=18n
set charge_both = $&charge_both

let q_dn_1ns = -$charge_dn_short
let q_dn_2ns = -$charge_dn_long
echo "q_up_1ns = $charge_up_short"
echo "q_up_2ns = $charge_up_long"
echo "q_dn_1ns = $&q_dn_1ns"
echo "q_dn_2ns = $&q_dn_2ns"
echo "q_both_1ns = $charge_both"
echo "w_up_1ns = $width_up_short"
echo "w_dn_1ns = $width_dn_short"
let charge_error_up = 100 * ($charge_up_short / ($static_up * $width_up_short) - 1)
let charge_error_dn = 100 * (q_dn_1ns / ($static_dn * $width_dn_short) - 1)
let slope_error_up = 100 * (($charge_up_long - $charge_up_short) / ($width_up_long - $width_up_short) / $static_up - 1)
let slope_error_dn = 100 * ((q_dn_2ns - q_dn_1ns) / ($width_dn_long - $width_dn_short) / $static_dn - 1)
let q_both_pct = 100 * $charge_both / ($static_up * $width_up_short)
echo "charge_error_up_pct = $&charge_error_up"
echo "charge_error_dn_pct = $&charge_error_dn"
echo "slope_error_up_pct = $&slope_error_up"
echo "slope_error_dn_pct = $&slope_error_dn"
echo "q_both_pct = $&q_both_pct"

* enable to steady current
alter @vup[pulse] = [ $vsupply $vsupply 4n 30p 30p 1n 8n ]
alter @vdn[pulse] = [ 0 0 4n 30p 30p 1n 8n ]
alter @ven[pwl] = [ 0 0 5n 0 5.03n $vsupply ]
tran 50p 200n
let error = abs(i(vout) / $static_up - 1)
meas tran settle_up when error=0.01 cross=last
let t_enable_up = settle_up - 5n
set t_enable_up = $&t_enable_up

alter @vup[pulse] = [ 0 0 4n 30p 30p 1n 8n ]
alter @vdn[pulse] = [ $vsupply $vsupply 4n 30p 30p 1n 8n ]
tran 50p 200n
let error = abs(-i(vout) / $static_dn - 1)
meas tran settle_dn when error=0.01 cross=last
let t_enable_dn = settle_dn - 5n
echo "t_enable_up = $t_enable_up"
echo "t_enable_dn = $&t_enable_dn"
.endc

.end
