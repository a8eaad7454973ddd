mmd at 3.76 GHz, modulus stepped every output cycle through 27 to 32

.include $ROOT/spice/mmd.sp

.param fin=3.76g
.csparam vddc={vdd}
.csparam tinc={1/fin}

vsup vdd 0 {vdd}
vhigh high 0 {vdd}

* release on one edge, through a kit inverter
vrelease release_b 0 pwl(0 {vdd} 2n {vdd} 2.03n 0)
xrelease en release_b vdd 0 sg13g2_inv_1

* oscillator buffer stand-in, cml levels through source resistors
vinp inp_source 0 pulse({vdd-0.425} {vdd-0.075} 0.1n 20p 20p {0.5/fin-20p} {1/fin})
vinn inn_source 0 pulse({vdd-0.075} {vdd-0.425} 0.1n 20p 20p {0.5/fin-20p} {1/fin})
rinp inp_source inp 200
rinn inn_source inn 200

* cml bias current
iicml vdd icml_source 20u
rbias icml_source icml 10k

* modulus program, changing 1 ns after each expected rising out edge
* the times assume the first rising out edge at 6.9 ns and the moduli 30 27 28 29 30 31 32 31 32 27 30 in turn
vn0 n0_source 0 pwl(
+ 0.000n 0 7.900n 0 7.950n {vdd} 15.879n {vdd} 15.929n 0 23.060n 0
+ 23.110n {vdd} 30.506n {vdd} 30.556n 0 38.219n 0 38.269n {vdd} 46.198n {vdd}
+ 46.248n 0 54.443n 0 54.493n {vdd} 62.953n {vdd} 63.003n 0 71.198n 0
+ 71.248n {vdd} 79.709n {vdd} 79.759n 0)
vn1 n1_source 0 pwl(
+ 0.000n {vdd} 15.879n {vdd} 15.929n 0 30.506n 0 30.556n {vdd} 46.198n {vdd}
+ 46.248n 0 54.443n 0 54.493n {vdd} 62.953n {vdd} 63.003n 0 71.198n 0
+ 71.248n {vdd})
vn2 n2_source 0 pwl(
+ 0.000n {vdd} 7.900n {vdd} 7.950n 0 15.879n 0 15.929n {vdd} 46.198n {vdd}
+ 46.248n 0 54.443n 0 54.493n {vdd} 62.953n {vdd} 63.003n 0 79.709n 0
+ 79.759n {vdd})
vn3 n3_source 0 pwl(
+ 0.000n {vdd} 46.198n {vdd} 46.248n 0 54.443n 0 54.493n {vdd} 62.953n {vdd}
+ 63.003n 0 71.198n 0 71.248n {vdd})
vn4 n4_source 0 pwl(
+ 0.000n {vdd} 46.198n {vdd} 46.248n 0 54.443n 0 54.493n {vdd} 62.953n {vdd}
+ 63.003n 0 71.198n 0 71.248n {vdd})
vn5 n5_source 0 pwl(
+ 0.000n 0 46.198n 0 46.248n {vdd} 54.443n {vdd} 54.493n 0 62.953n 0
+ 63.003n {vdd} 71.198n {vdd} 71.248n 0)
rn0 n0_source n0 1k
rn1 n1_source n1 1k
rn2 n2_source n2 1k
rn3 n3_source n3 1k
rn4 n4_source n4 1k
rn5 n5_source n5 1k

* divider, loaded by a phase-detector flip-flop and the logic clock tree
vmmd vdd vdd_mmd 0
xdut vdd_mmd 0 en icml inp inn n0 n1 n2 n3 n4 n5 out mmd
xdetector detector detector_n out high high vdd 0 sg13g2_dfrbp_1
clogic out 0 20f

.option method=trap
.tran 5p 88.9n 0 5p

.control
run
let half = vddc/2
let tin = tinc

* every output period in input periods
compose expected values 30 27 28 29 30 31 32 31 32 27
let last = 10
let errors = 0
let index = 1
while index <= last
  let next = index + 1
  let edge_a = -1
  let edge_b = -1
  meas tran edge_a when v(out)=half rise=$&index
  meas tran edge_b when v(out)=half rise=$&next
  let ratio = 0
  if edge_a > 0 & edge_b > edge_a
    let ratio = (edge_b - edge_a)/tin
  end
  if abs(ratio - expected[index - 1]) > 0.2
    let errors = errors + 1
  end
  echo "ratio_$&index = $&ratio"
  let index = next
end
echo "ratio_errors = $&errors"

* first rising edge after release
meas tran first_out when v(out)=half rise=1
let first_out_ns = first_out*1e9
echo "first_out_ns = $&first_out_ns"

* input edge to out, hop by hop along the clock path
* the first cell is a hop of its own, since at ss the converter alone takes nearly an input period
meas tran out_edge when v(out)=half rise=6
meas tran clock3_edge when v(xdut.clock3)=half rise=last to=$&out_edge
meas tran clock2_edge when v(xdut.clock2)=half rise=last to=$&clock3_edge
let first_cell = v(xdut.cell1_p) - v(xdut.cell1_n)
meas tran first_cell_edge when first_cell=0 rise=last to=$&clock2_edge
let input_difference = v(inp) - v(inn)
meas tran input_edge when input_difference=0 rise=last to=$&first_cell_edge
let delay_ps = (out_edge - input_edge)*1e12
echo "delay_ps = $&delay_ps"

* out pulse width and edges
meas tran out_fall when v(out)=half fall=1 from=$&out_edge
let level_low = 0.1*vddc
let level_high = 0.9*vddc
meas tran out_rise_time trig v(out) val=$&level_low rise=6 targ v(out) val=$&level_high rise=6
let width_ns = (out_fall - out_edge)*1e9
let rise_ps = out_rise_time*1e12
echo "out_width_ns = $&width_ns"
echo "out_rise_ps = $&rise_ps"

* program load against the out edge
meas tran load_edge when v(xdut.load)=half rise=1 from=$&out_edge
let load_after_out_ns = (load_edge - out_edge)*1e9
echo "load_after_out_ns = $&load_after_out_ns"

* divider supply current over eight division cycles
meas tran cycle_start when v(out)=half rise=2
meas tran cycle_stop when v(out)=half rise=10
meas tran supply avg i(vmmd) from=$&cycle_start to=$&cycle_stop
let current_ma = supply*1e3
echo "current_ma = $&current_ma"
.endc
.end
