* tank capacitance against the control at band 0, its sides held at the running oscillator's common mode

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.csparam cv_step={cv_step}
.csparam cv_count={cv_count}
.csparam frequency={frequency}

vsupply vdd 0 {vdd}

* band 0, every complement high
vb0 b0_drive 0 0
rb0 b0_drive b0 1k
vb1 b1_drive 0 0
rb1 b1_drive b1 1k
vb2 b2_drive 0 0
rb2 b2_drive b2 1k
vb3 b3_drive 0 0
rb3 b3_drive b3 1k
vb0b b0b_drive 0 {vdd}
rb0b b0b_drive b0b 1k
vb1b b1b_drive 0 {vdd}
rb1b b1b_drive b1b 1k
vb2b b2b_drive 0 {vdd}
rb2b b2b_drive b2b 1k
vb3b b3b_drive 0 {vdd}
rb3b b3b_drive b3b 1k

vtune vtune 0 0
vp p 0 dc {common} ac 0.5
vn n 0 dc {common} ac 0.5 180
xtank 0 vtune b0 b1 b2 b3 b0b b1b b2b b3b p n tank

.control
set noaskquit
set num_threads=1
set point = 0
while $point < cv_count
  let level = $point*cv_step
  alter vtune dc=$&level
  ac lin 1 $&frequency $&frequency
  let capacitance = imag(-i(vp))/(2*pi*frequency)
  echo cv_v{$point} = $&level
  echo cv_c{$point} = $&capacitance
  destroy all
  let next = $point + 1
  set point = "$&next"
end
.endc
.end
