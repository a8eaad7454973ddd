* pump currents up and down at each code, output held at vctrl

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.csparam code_first={code_first}
.csparam code_last={code_last}
.csparam level={vdd}

.options method=trap reltol=1e-3

vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
vicp0 icp0_drive 0 0
ricp0 icp0_drive icp0 1k
vicp1 icp1_drive 0 0
ricp1 icp1_drive icp1 1k
vicp2 icp2_drive 0 0
ricp2 icp2_drive icp2 1k
vicp3 icp3_drive 0 0
ricp3 icp3_drive icp3 1k
vpre0 pre0_drive 0 0
rpre0 pre0_drive pre0 1k
vpre1 pre1_drive 0 0
rpre1 pre1_drive pre1 1k

* detector outputs held through kit inverters
vup up_drive 0 0
xup upb up_drive vdd 0 sg13g2_inv_1
xupb up upb vdd 0 sg13g2_inv_1
vdn dn_drive 0 0
xdn dnb dn_drive vdd 0 sg13g2_inv_1
xdnb dn dnb vdd 0 sg13g2_inv_1

* bias, with the outputs this deck does not use sunk into resistors
xbias vdd 0 en ipump iladder ivco icml ibuf bias
riladder iladder 0 55k
rivco ivco 0 10k
ricml icml 0 20k
ribuf ibuf 0 20k

xcp vdd 0 en up upb dn dnb ipump icp0 icp1 icp2 icp3 out cp
vout out 0 {vctrl}

.control
set noaskquit
let start = code_first
set code = "$&start"
while $code <= code_last
  let code = $code
  let level0 = level*(code - 2*floor(code/2))
  let level1 = level*(floor(code/2) - 2*floor(code/4))
  let level2 = level*(floor(code/4) - 2*floor(code/8))
  let level3 = level*floor(code/8)
  alter vicp0 dc=$&level0
  alter vicp1 dc=$&level1
  alter vicp2 dc=$&level2
  alter vicp3 dc=$&level3

  * current pumped into out leaves through the holding source from its positive node
  alter vup dc=0
  alter vdn dc=0
  op
  let current = i(vout)
  set idle = "$&current"
  alter vup dc=$&level
  op
  let current = i(vout)
  set up = "$&current"
  alter vup dc=0
  alter vdn dc=$&level
  op
  let current = i(vout)
  set down = "$&current"
  let icp_up = $up - $idle
  let icp_dn = $idle - $down
  echo icp_up_c{$code} = $&icp_up
  echo icp_dn_c{$code} = $&icp_dn
  destroy all

  let next = $code + 1
  set code = "$&next"
end
.endc
.end
