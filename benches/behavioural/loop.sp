behavioural loop at the plan's values

.param vdd=1.2
.param kvco=119e6 fcentre=3.7e9 vcentre=0.55
.param icp=120u r1=20k c1=35p c2=2.5p
.param vstart=0.55

* reference, 125 MHz
vrefcontrol refcontrol 0 1
aref refcontrol ref_d reference
.model reference d_osc(cntl_array=[0 2] freq_array=[125e6 125e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)

* oscillator, linear tuning around the centre
avco vctrl vco_d oscillator
.model oscillator d_osc(cntl_array=[0 1.2] freq_array=[{fcentre-kvco*vcentre} {fcentre+kvco*(1.2-vcentre)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)

* divider, modulator and detector held until the divider's first edge lands 0.3 ns after a reference edge
* reset asserted after time zero, because Icarus misses an input that starts low
vrelease release 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 12.6n 0 12.62n {vdd})
arelease [release] [rst_n_d] sense
ahold rst_n_d rst_d invert
.model invert d_inverter(rise_delay=10p fall_delay=10p)
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adivider [vco_d rst_n_d] [div_d] divider
.model divider d_cosim simulation="ivlng" sim_args=["divider.vvp"] delay=10p

* tri-state detector with delayed reset
aone one pullup
.model pullup d_pullup
azero zero pulldown
.model pulldown d_pulldown
aup one ref_d zero clear up_d upb_d flop
adn one div_d zero clear dn_d dnb_d flop
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=20p fall_delay=20p)
aboth [up_d dn_d] both_d both
.model both d_and(rise_delay=200p fall_delay=50p)
aclear [both_d rst_d] clear either
.model either d_or(rise_delay=10p fall_delay=10p)

* pump and filter
apump [up_d dn_d] [up dn] level
.model level dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
bpump 0 vctrl i={icp}*(v(up)-v(dn))
r1 vctrl vc1 {r1}
c1 vc1 0 {c1}
c2 vctrl 0 {c2}

.ic v(vctrl)={vstart} v(vc1)={vstart}
.options method=trap

.control
set num_threads=1

* compiled into the run folder, since ngspice lowers the case of a path in sim_args
shell rm -f divider.vvp
shell iverilog -g2012 -o divider.vvp $ROOT/benches/behavioural/divider.sv $ROOT/rtl/mash.sv
tran 10p 2.21u 0 20p uic
meas tran vfirst avg v(vctrl) from=1.698u to=1.954u
meas tran vsecond avg v(vctrl) from=1.954u to=2.21u

* frequency from the linear tuning law, fcentre 3.7 GHz at 0.55 V and 119 MHz/V
let target = 29.65 * 125e6
let first = 1e6 * (3.7e9 + 119e6 * (vfirst - 0.55) - target) / target
let second = 1e6 * (3.7e9 + 119e6 * (vsecond - 0.55) - target) / target
echo lock_first_ppm = $&first
echo lock_second_ppm = $&second
wrdata loop.txt v(vctrl)
.endc
.end
