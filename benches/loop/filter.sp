* loop filter values from its impedance

* corner.sp holds the corner's models and cells, params.sp the .param lines below
.include corner.sp
.include params.sp

xlf vctrl vc1 0 lf
iprobe 0 vctrl dc 0 ac 1

.control
set noaskquit
ac dec 50 1k 2g

* points 100 and 300 fall on 100 khz and 1 ghz
let z = v(vctrl)
let w = 2*pi*frequency
let c2 = imag(1/z[300])/w[300]
let z1 = 1/(1/z - j(w*c2))
let r1 = real(z1[100])
let c1 = -1/(w[100]*imag(z1[100]))
echo filter_r1 = $&r1
echo filter_c1 = $&c1
echo filter_c2 = $&c2
.endc
.end
