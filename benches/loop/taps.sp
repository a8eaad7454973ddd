* precharge taps

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.csparam level={vdd}

.options method=trap reltol=1e-3

vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
vpre0 pre0_drive 0 0
rpre0 pre0_drive pre0 1k
vpre1 pre1_drive 0 0
rpre1 pre1_drive pre1 1k

* bias, with the outputs this deck does not use sunk into resistors
xbias vdd 0 en ipump iladder ivco icml ibuf bias
ripump ipump 0 50k
rivco ivco 0 10k
ricml icml 0 20k
ribuf ibuf 0 20k

xlf vctrl vc1 0 lf
* source resistance probe, off except for the second operating point at each tap
iprobe 0 vctrl dc 0
xprecharge vdd 0 iladder pre0 pre1 vctrl vc1 precharge

.control
set noaskquit
foreach tap 1 2 3
  let low = level*($tap - 2*floor($tap/2))
  let high = level*floor($tap/2)
  alter vpre0 dc=$&low
  alter vpre1 dc=$&high
  op
  let tap = v(vctrl)
  echo tap{$tap} = $&tap
  set level_tap = "$&tap"
  alter iprobe dc=1u
  op
  let resistance = (v(vctrl) - $level_tap)/1u
  echo resistance{$tap} = $&resistance
  alter iprobe dc=0
end
.endc
.end
