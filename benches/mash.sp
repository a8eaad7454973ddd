mash modulator in d_cosim, word 29.65, 512 cycles at 125 MHz

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and reset through kit inverters
vclock clock_source 0 pulse(0 {vdd} 0 30p 30p 3.97n 8n)
xclock clock clock_source vdd vss sg13g2_inv_1
vreset reset_source 0 pwl(0 {vdd} 14n {vdd} 14.03n 0)
xreset reset_n reset_source vdd vss sg13g2_inv_1

* modulator, word 29 + 10905190/2^24
amash_adc [clock reset_n] [mash_clk mash_rst_n] mash_adc
* equal thresholds, since a level between them reads x and 0-x-1 is two rising edges in verilog
.model mash_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
amash_one mash_one mash_pullup
.model mash_pullup d_pullup
amash_zero mash_zero mash_pulldown
.model mash_pulldown d_pulldown
amash [mash_clk mash_rst_n
+ mash_zero mash_one mash_one mash_one mash_zero mash_one
+ mash_one mash_zero mash_one mash_zero mash_zero mash_one mash_one mash_zero
+ mash_zero mash_one mash_one mash_zero mash_zero mash_one mash_one mash_zero
+ mash_zero mash_one mash_one mash_zero mash_zero mash_one mash_one mash_zero]
+ [mash_n5 mash_n4 mash_n3 mash_n2 mash_n1 mash_n0] mash_logic
.model mash_logic d_cosim simulation="ivlng" sim_args=["mash.vvp"] delay=10p
amash_dac [mash_n5 mash_n4 mash_n3 mash_n2 mash_n1 mash_n0] [mash_d5 mash_d4 mash_d3 mash_d2 mash_d1 mash_d0] mash_dac
.model mash_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
xmash_buffer5 n5 mash_d5 vdd vss sg13g2_buf_1
xmash_buffer4 n4 mash_d4 vdd vss sg13g2_buf_1
xmash_buffer3 n3 mash_d3 vdd vss sg13g2_buf_1
xmash_buffer2 n2 mash_d2 vdd vss sg13g2_buf_1
xmash_buffer1 n1 mash_d1 vdd vss sg13g2_buf_1
xmash_buffer0 n0 mash_d0 vdd vss sg13g2_buf_1

* divider program inputs
xload5 load5 n5 vdd vss sg13g2_inv_1
xload4 load4 n4 vdd vss sg13g2_inv_1
xload3 load3 n3 vdd vss sg13g2_inv_1
xload2 load2 n2 vdd vss sg13g2_inv_1
xload1 load1 n1 vdd vss sg13g2_inv_1
xload0 load0 n0 vdd vss sg13g2_inv_1
cw5 n5 vss 10f
cw4 n4 vss 10f
cw3 n3 vss 10f
cw2 n2 vss 10f
cw1 n1 vss 10f
cw0 n0 vss 10f

.option method=trap

.control
set num_threads=1

* the logic is compiled into the run folder, since ngspice lowers the case of a path in sim_args
shell rm -f mash.vvp
shell iverilog -g2012 -o mash.vvp $ROOT/rtl/mash.sv

* sample 1 ns after each rising clock edge, from the first edge after reset
tran 8n 4.109u 21n 50p
linearize v(vdd) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5)

let high = 0.8 * v(vdd)
let low = 0.2 * v(vdd)
let undecided = vecmax((v(n0) gt low and v(n0) lt high) + (v(n1) gt low and v(n1) lt high)
+ + (v(n2) gt low and v(n2) lt high) + (v(n3) gt low and v(n3) lt high)
+ + (v(n4) gt low and v(n4) lt high) + (v(n5) gt low and v(n5) lt high))
let modulus = (v(n0) ge high) + 2 * (v(n1) ge high) + 4 * (v(n2) ge high)
+ + 8 * (v(n3) ge high) + 16 * (v(n4) ge high) + 32 * (v(n5) ge high)

let cycles = length(modulus)
let mean_modulus = mean(modulus)
let min_modulus = vecmin(modulus)
let max_modulus = vecmax(modulus)
if cycles ne 512
  echo "error: sampled $&cycles cycles, not 512"
else
  if undecided > 0
    echo "error: a modulus bit sat between the rails 1 ns after the clock edge"
  else
    if min_modulus < 16
      echo "error: the modulus left the divider's range, so the logic did not run"
    else
      print cycles mean_modulus min_modulus max_modulus
    end
  end
end
.endc
.end
