cp up and down currents over codes and window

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

* static currents
set mismatch_max = 0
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
  end
end
echo "mismatch_pct_max = $mismatch_max"
.endc

.end
