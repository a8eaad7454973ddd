* detector reset pulse: ref and div rise together, up and dn stay on for the reset width

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.csparam level={vdd}

* KLU, because the default solver finds no operating point for the detector and pump at ss and -40 C
.options method=trap reltol=1e-3 klu

vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
vrst rst_drive 0 0
rrst rst_drive rst 1k
vicp icp_drive 0 0
ricp0 icp_drive icp0 1k
ricp1 icp_drive icp1 1k
ricp2 icp_drive icp2 1k
ricp3 icp_drive icp3 1k

* both inputs from one edge through equal kit inverters
vedge edge_drive 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
redge edge_drive edge 100
xref ref edge vdd 0 sg13g2_inv_2
xdiv div edge vdd 0 sg13g2_inv_2

* bias, with the outputs this deck does not use sunk into resistors
xbias vdd 0 en ipump iladder ivco icml ibuf bias
riladder iladder 0 55k
rivco ivco 0 10k
ricml icml 0 20k
ribuf ibuf 0 20k

* detector loaded by the pump
xpfd vdd 0 rst ref div up upb dn dnb pfd
xcp vdd 0 en up upb dn dnb ipump icp0 icp1 icp2 icp3 out cp
vout out 0 0.55

.control
set noaskquit
tran 1p 5n 0 2p
let half_level = level/2
meas tran up_rise when v(up)=half_level rise=1
meas tran up_fall when v(up)=half_level fall=1
meas tran dn_rise when v(dn)=half_level rise=1
meas tran dn_fall when v(dn)=half_level fall=1
let up_width = up_fall - up_rise
let dn_width = dn_fall - dn_rise
let reset_width = up_width
if dn_width > up_width
  let reset_width = dn_width
end
echo reset_width = $&reset_width
.endc
.end
