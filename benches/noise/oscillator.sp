* oscillator impulse sensitivity at the lock point: twin oscillators, one kicked, then .noise frozen at points of the cycle

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.csparam settle={settle}
.csparam kicks={kicks}
.csparam kick_cycles={kick_cycles}
.csparam steps={steps}
.csparam points={points}
.csparam f_low={f_low}
.csparam f_high={f_high}
.csparam f_estimate={f_estimate}
.param kick_period=1

* KLU gives the same phase steps in about a quarter of the CPU
.options method=trap reltol=1e-3 klu

vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
vb0 b0_drive 0 {vdd*(band - 2*floor(band/2))}
rb0 b0_drive b0 1k
vb1 b1_drive 0 {vdd*(floor(band/2) - 2*floor(band/4))}
rb1 b1_drive b1 1k
vb2 b2_drive 0 {vdd*(floor(band/4) - 2*floor(band/8))}
rb2 b2_drive b2 1k
vb3 b3_drive 0 {vdd*floor(band/8)}
rb3 b3_drive b3 1k
vb0b b0b_drive 0 {vdd*(1 - band + 2*floor(band/2))}
rb0b b0b_drive b0b 1k
vb1b b1b_drive 0 {vdd*(1 - floor(band/2) + 2*floor(band/4))}
rb1b b1b_drive b1b 1k
vb2b b2b_drive 0 {vdd*(1 - floor(band/4) + 2*floor(band/8))}
rb2b b2b_drive b2b 1k
vb3b b3b_drive 0 {vdd*(1 - floor(band/8))}
rb3b b3b_drive b3b 1k
vctrl vctrl 0 {vctrl}

* kicked oscillator as vco.sp wires it, with its own bias
* The buffer loads the tank as in the loop. The stages behind the buffer are left out to save time,
* since they reach the tank only through the buffer's input devices and coupling capacitors.
xbias_a vdd 0 en ipumpa iladdera ivcoa icmla ibufa bias
ripump_a ipumpa 0 50k
riladder_a iladdera 0 55k
ricml_a icmla 0 20k
xcore_a vdd 0 en ivcoa pa na vco_core
xtank_a 0 vctrl b0 b1 b2 b3 b0b b1b b2b b3b pa na tank
xcoil_a pa na 0 coil
xbuf_a vdd 0 en ibufa pa na outpa outna clka vco_buf

* reference oscillator, the same; its phase takes the start-up's slow drift out of the kicked one's
xbias_b vdd 0 en ipumpb iladderb ivcob icmlb ibufb bias
ripump_b ipumpb 0 50k
riladder_b iladderb 0 55k
ricml_b icmlb 0 20k
xcore_b vdd 0 en ivcob pb nb vco_core
xtank_b 0 vctrl b0 b1 b2 b3 b0b b1b b2b b3b pb nb tank
xcoil_b pb nb 0 coil
xbuf_b vdd 0 en ibufb pb nb outpb outnb clkb vco_buf

* equal 30 fc starts, then one small kick into pa every kick_period
istart_a 0 pa pulse(0 1m 0.1n 10p 10p 10p 1)
istart_b 0 pb pulse(0 1m 0.1n 10p 10p 10p 1)
ikick 0 pa pulse(0 {kick_charge/(kick_flat + kick_edge)} {settle} {kick_edge} {kick_edge} {kick_flat} {kick_period})

.control
set noaskquit
set num_threads=1
set filetype=binary
* made before any plot exists, so they live in const, which destroy all keeps
let frozen_p = vector(points)
let frozen_n = vector(points)
let period = 0
let stop = 0
let f0 = 0
save pa na pb nb

* period of the settled oscillator, before any kick
* at the kicks' own step, so that integration moves both periods alike
let coarse = 1/(steps*f_estimate)
tran 1p $&settle 0 $&coarse
let swing = v(pb) - v(nb)
let from = settle - 4n
meas tran first when swing=0 rise=1 from=$&from
meas tran last when swing=0 rise=last
meas tran second when swing=0 rise=2 from=$&from
let cycles = floor((last - first)/(second - first) + 0.5)
let period = (last - first)/cycles
let spacing = (kick_cycles + 1/kicks)*period
let step = period/steps
let stop = settle + kicks*spacing + period
let keep = settle - 12*period
let const.period = period
let const.stop = stop
echo jitter_spacing $&spacing > noise_table.txt
alterparam kick_period = $&spacing
reset

* kicks
tran 1p $&stop $&keep $&step
write kicks.raw v(pa) v(na) v(pb) v(nb)
let swing = v(pb) - v(nb)
let from = const.stop - 3*const.period
meas tran zero when swing=0 rise=1 from=$&from
meas tran following when swing=0 rise=2 from=$&from
let cycle = following - zero
let const.f0 = 1/cycle
set point = 0
while $point < points
  let at = zero + $point*cycle/points
  meas tran level_p find v(pb) at=$&at
  meas tran level_n find v(nb) at=$&at
  let const.frozen_p[$point] = level_p
  let const.frozen_n[$point] = level_n
  let next = $point + 1
  set point = "$&next"
end

* noise at frozen points of the cycle
* the transient plots go first, because a print that falls back on them fills the disk
destroy all
source frozen.sp
let f0 = const.f0
echo jitter_f0 $&f0 >> noise_table.txt
set point = 0
while $point < points
  let level = const.frozen_p[$point]
  alter vfreeze_p dc = $&level
  let level = const.frozen_n[$point]
  alter vfreeze_n dc = $&level
  foreach output p n d
    let at = const.f0
    noise v(sense_$output) vfreeze_p lin 1 $&at $&at 1
    echo jitter_point $point $output carrier >> noise_table.txt
    print all >> noise_table.txt
    destroy all
    let at = const.f_low
    noise v(sense_$output) vfreeze_p lin 1 $&at $&at 1
    echo jitter_point $point $output low >> noise_table.txt
    print all >> noise_table.txt
    destroy all
    let at = const.f_high
    noise v(sense_$output) vfreeze_p lin 1 $&at $&at 1
    echo jitter_point $point $output high >> noise_table.txt
    print all >> noise_table.txt
    destroy all
  end
  let next = $point + 1
  set point = "$&next"
end
let f0 = const.f0
ac lin 1 $&f0 $&f0
let inductance = imag(-1/i(vprobe))/(2*pi*f0)
echo jitter_coil $&inductance >> noise_table.txt
destroy all
echo jitter_done >> noise_table.txt
.endc
.end
