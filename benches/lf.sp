lf impedance

xlf vctrl vc1 0 lf
iprobe 0 vctrl dc 0 ac 1

.control
ac dec 50 1k 2g

* points 100 and 300 fall on 100 khz and 1 ghz
let z = v(vctrl)
let w = 2*pi*frequency
let c2 = imag(1/z[300])/w[300]

let z1 = 1/(1/z - j(w*c2))
let r1 = real(z1[100])
let c1 = -1/(w[100]*imag(z1[100]))

let f_zero = 1/(2*pi*r1*c1)
let f_pole = (c1+c2)/(2*pi*r1*c1*c2)
let c_ratio = c1/c2
let phase_peak = vecmax(180/pi*ph(z)) + 90

echo "r1 = $&r1"
echo "c1 = $&c1"
echo "c2 = $&c2"
echo "c_ratio = $&c_ratio"
echo "f_zero = $&f_zero"
echo "f_pole = $&f_pole"
echo "phase_peak = $&phase_peak"
.endc

.end
