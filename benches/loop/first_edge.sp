* divider's first edge after release and its input-to-output delay, real oscillator and mmd

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

.param half={0.5/f_ref}
.csparam level={vdd}
.csparam stop={release + 10n}
.csparam step_max=5.405p

* KLU, because the default solver finds no operating point at ss and -40 C
.options method=trap reltol=1e-3 klu

vsupply vdd 0 {vdd}

* 125 mhz reference through a kit inverter, rising near 4 ns
vref ref_drive 0 pulse({vdd} 0 {half} 40p 40p {half - 40p} {1/f_ref})
rref ref_drive ref_in 100
xref ref ref_in vdd 0 sg13g2_inv_2

* rst holds the divider and detector until the release
vreset rst_drive 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
xreset rst_mid rst_drive vdd 0 sg13g2_inv_1
xresetb rst rst_mid vdd 0 sg13g2_inv_1
* reset_n falls at 0.5 ns rather than at time zero, because Icarus misses a level that an input starts with
vlogic reset_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 {release} 0 {release + 50p} {vdd})

* static controls through 1k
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
vpre0 pre0_drive 0 0
rpre0 pre0_drive pre0 1k
vpre1 pre1_drive 0 0
rpre1 pre1_drive pre1 1k
vn0 n0_drive 0 {vdd*(modulus - 2*floor(modulus/2))}
rn0 n0_drive n0 1k
vn1 n1_drive 0 {vdd*(floor(modulus/2) - 2*floor(modulus/4))}
rn1 n1_drive n1 1k
vn2 n2_drive 0 {vdd*(floor(modulus/4) - 2*floor(modulus/8))}
rn2 n2_drive n2 1k
vn3 n3_drive 0 {vdd*(floor(modulus/8) - 2*floor(modulus/16))}
rn3 n3_drive n3 1k
vn4 n4_drive 0 {vdd*(floor(modulus/16) - 2*floor(modulus/32))}
rn4 n4_drive n4 1k
vn5 n5_drive 0 {vdd*floor(modulus/32)}
rn5 n5_drive n5 1k

* bias, with the outputs this deck does not use sunk into resistors
xbias vdd 0 en ipump iladder ivco icml ibuf bias
ripump ipump 0 50k
riladder iladder 0 55k

* oscillator with vctrl held, and the core clock into the clock-tree load
vforce force 0 {vctrl}
rforce force vctrl 10
xvco vdd 0 en ivco ibuf vctrl b0 b1 b2 b3 outp outn clk vco
xcore vdd 0 en clk clk_out div2_out
cload clk_out 0 0.3p

* a 100 fc kick starts the oscillator from its balanced state
ikick xvco.p xvco.n pulse(0 1m 0.1n 20p 20p 100p)

* divider held by rst, loaded by the detector
xhold divider_en rst vdd 0 sg13g2_inv_1
xmmd vdd 0 divider_en icml outp outn n0 n1 n2 n3 n4 n5 div mmd
xpfd vdd 0 rst ref div up upb dn dnb pfd

.save v(rst) v(div) v(outp) v(outn) v(xmmd.clock2) v(xmmd.clock3)

.control
set noaskquit
let half_level = level/2
let done_level = 0.9*level

* the run ends once div has risen, since nothing after its first edge is measured
stop when v(div) > $&done_level
tran 2p $&stop 0 $&step_max
meas tran released when v(rst)=half_level fall=1
meas tran first when v(div)=half_level rise=1
let first_delay = first - released
echo first_delay = $&first_delay

* input edge to div, hop by hop along the clock path
meas tran clock3_edge when v(xmmd.clock3)=half_level rise=last to=$&first
meas tran clock2_edge when v(xmmd.clock2)=half_level rise=last to=$&clock3_edge
let osc = v(outp) - v(outn)
meas tran input_edge when osc=0 rise=last to=$&clock2_edge
let divider_delay = first - input_edge
echo divider_delay = $&divider_delay
.endc
.end
