* pump output noise at the lock point, with both halves on and with each half alone

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.csparam level={vdd}
.csparam f_low={f_low}
.csparam f_high={f_high}

.options method=trap reltol=1e-3

vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
vicp0 icp0_drive 0 {vdd*(code - 2*floor(code/2))}
ricp0 icp0_drive icp0 1k
vicp1 icp1_drive 0 {vdd*(floor(code/2) - 2*floor(code/4))}
ricp1 icp1_drive icp1 1k
vicp2 icp2_drive 0 {vdd*(floor(code/4) - 2*floor(code/8))}
ricp2 icp2_drive icp2 1k
vicp3 icp3_drive 0 {vdd*floor(code/8)}
ricp3 icp3_drive icp3 1k

* detector outputs held through kit inverters
vup up_drive 0 {vdd}
xup upb up_drive vdd 0 sg13g2_inv_1
xupb up upb vdd 0 sg13g2_inv_1
vdn dn_drive 0 {vdd}
xdn dnb dn_drive vdd 0 sg13g2_inv_1
xdnb dn dnb vdd 0 sg13g2_inv_1

* bias, with the outputs this deck does not use sunk into resistors
xbias vdd 0 en ipump iladder ivco icml ibuf bias
riladder iladder 0 55k
rivco ivco 0 10k
ricml icml 0 20k
ribuf ibuf 0 20k

* output held at the lock point; the holding source's current is the noise into the filter
xcp vdd 0 en up upb dn dnb ipump icp0 icp1 icp2 icp3 out cp
vout out 0 dc {vctrl} ac 1
hsense sense 0 vout 1

.control
set noaskquit
set num_threads=1
echo jitter_pump > pump_table.txt

* both halves on, as through the detector's reset
op
let current = i(vout)
echo jitter_current both $&current >> pump_table.txt
destroy all
let at = const.f_low
noise v(sense) vout lin 1 $&at $&at 1
echo jitter_point 0 both low >> pump_table.txt
print all >> pump_table.txt
destroy all
let at = const.f_high
noise v(sense) vout lin 1 $&at $&at 1
echo jitter_point 0 both high >> pump_table.txt
print all >> pump_table.txt
destroy all

* up alone
alter vdn dc=0
op
let current = i(vout)
echo jitter_current up $&current >> pump_table.txt
destroy all
let at = const.f_low
noise v(sense) vout lin 1 $&at $&at 1
echo jitter_point 0 up low >> pump_table.txt
print all >> pump_table.txt
destroy all
let at = const.f_high
noise v(sense) vout lin 1 $&at $&at 1
echo jitter_point 0 up high >> pump_table.txt
print all >> pump_table.txt
destroy all

* down alone
alter vup dc=0
alter vdn dc=$&level
op
let current = i(vout)
echo jitter_current down $&current >> pump_table.txt
destroy all
let at = const.f_low
noise v(sense) vout lin 1 $&at $&at 1
echo jitter_point 0 down low >> pump_table.txt
print all >> pump_table.txt
destroy all
let at = const.f_high
noise v(sense) vout lin 1 $&at $&at 1
echo jitter_point 0 down high >> pump_table.txt
print all >> pump_table.txt
destroy all

echo jitter_done >> pump_table.txt
.endc
.end
