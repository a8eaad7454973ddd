pfd phase sweep

.param tref=8n tstart=2n tedge=30p

.subckt driver pin out vdd
rsrc pin gate 200
xinv out gate vdd 0 sg13g2_inv_1
cw1 out 0 5f
.ends driver

.subckt pumpgate g
xm1 0 g 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 $ about 5 ff, one pump switch gate
.ends pumpgate

.subckt slot vdd vss rst up dn offset=0
vref pref 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vdiv pdiv 0 pulse({vdd} 0 {tstart+offset} {tedge} {tedge} {tref/2-tedge} {tref})
vdrv vdrv 0 {vdd}
xref pref ref vdrv driver
xdiv pdiv div vdrv driver
xdut vdd vss rst ref div up upb dn dnb pfd
xl1 up pumpgate
xl2 upb pumpgate
xl3 dn pumpgate
xl4 dnb pumpgate
.ends slot

vsup0 vdd0 0 {vdd}
vsup1 vdd1 0 {vdd}
vsup2 vdd2 0 {vdd}
vsup3 vdd3 0 {vdd}
vsup4 vdd4 0 {vdd}
vsup5 vdd5 0 {vdd}
vsup6 vdd6 0 {vdd}
vsup7 vdd7 0 {vdd}
vrst rsth 0 {vdd}

* div delayed after ref by the offset
xm2000 vdd0 0 0 up_m2000 dn_m2000 slot offset=-2n
xm300 vdd1 0 0 up_m300 dn_m300 slot offset=-0.3n
xm50 vdd2 0 0 up_m50 dn_m50 slot offset=-50p
x0 vdd3 0 0 up_0 dn_0 slot offset=0
xp50 vdd4 0 0 up_p50 dn_p50 slot offset=50p
xp300 vdd5 0 0 up_p300 dn_p300 slot offset=0.3n
xp2000 vdd6 0 0 up_p2000 dn_p2000 slot offset=2n

* rst held high
xrst vdd7 0 rsth up_rst dn_rst slot offset=0.3n

* KLU, because the default solver finds no operating point for the eight slots at ss and -40 C
.option method=trap klu
.tran 5p 28n

* pulse widths
.meas tran w_up_m2000 trig v(up_m2000) val='vdd/2' td=15n rise=1 targ v(up_m2000) val='vdd/2' td=15n fall=1
.meas tran w_dn_m2000 trig v(dn_m2000) val='vdd/2' td=15n rise=1 targ v(dn_m2000) val='vdd/2' td=15n fall=1
.meas tran w_up_m300 trig v(up_m300) val='vdd/2' td=15n rise=1 targ v(up_m300) val='vdd/2' td=15n fall=1
.meas tran w_dn_m300 trig v(dn_m300) val='vdd/2' td=15n rise=1 targ v(dn_m300) val='vdd/2' td=15n fall=1
.meas tran w_up_m50 trig v(up_m50) val='vdd/2' td=15n rise=1 targ v(up_m50) val='vdd/2' td=15n fall=1
.meas tran w_dn_m50 trig v(dn_m50) val='vdd/2' td=15n rise=1 targ v(dn_m50) val='vdd/2' td=15n fall=1
.meas tran w_up_0 trig v(up_0) val='vdd/2' td=15n rise=1 targ v(up_0) val='vdd/2' td=15n fall=1
.meas tran w_dn_0 trig v(dn_0) val='vdd/2' td=15n rise=1 targ v(dn_0) val='vdd/2' td=15n fall=1
.meas tran w_up_p50 trig v(up_p50) val='vdd/2' td=15n rise=1 targ v(up_p50) val='vdd/2' td=15n fall=1
.meas tran w_dn_p50 trig v(dn_p50) val='vdd/2' td=15n rise=1 targ v(dn_p50) val='vdd/2' td=15n fall=1
.meas tran w_up_p300 trig v(up_p300) val='vdd/2' td=15n rise=1 targ v(up_p300) val='vdd/2' td=15n fall=1
.meas tran w_dn_p300 trig v(dn_p300) val='vdd/2' td=15n rise=1 targ v(dn_p300) val='vdd/2' td=15n fall=1
.meas tran w_up_p2000 trig v(up_p2000) val='vdd/2' td=15n rise=1 targ v(up_p2000) val='vdd/2' td=15n fall=1
.meas tran w_dn_p2000 trig v(dn_p2000) val='vdd/2' td=15n rise=1 targ v(dn_p2000) val='vdd/2' td=15n fall=1

* overlap at zero offset
.meas tran up_rise when v(up_0)='vdd/2' td=15n rise=1
.meas tran up_fall when v(up_0)='vdd/2' td=15n fall=1
.meas tran dn_rise when v(dn_0)='vdd/2' td=15n rise=1
.meas tran dn_fall when v(dn_0)='vdd/2' td=15n fall=1
.meas tran t_reset param='min(up_fall,dn_fall)-max(up_rise,dn_rise)'
.meas tran t_delay trig v(x0.xdut.both) val='vdd/2' td=15n rise=1 targ v(x0.xdut.bothd) val='vdd/2' td=15n rise=1

* complement crossings
.meas tran skew_up_rise trig v(up_p300) val='vdd/2' td=15n rise=1 targ v(xp300.upb) val='vdd/2' td=15n fall=1
.meas tran skew_up_fall trig v(up_p300) val='vdd/2' td=15n fall=1 targ v(xp300.upb) val='vdd/2' td=15n rise=1
.meas tran skew_dn_rise trig v(dn_m300) val='vdd/2' td=15n rise=1 targ v(xm300.dnb) val='vdd/2' td=15n fall=1
.meas tran skew_dn_fall trig v(dn_m300) val='vdd/2' td=15n fall=1 targ v(xm300.dnb) val='vdd/2' td=15n rise=1

* power at zero offset
.meas tran i_pfd avg i(vsup3) from=18n to=26n
.meas tran p_pfd param='-vdd*i_pfd'

* held in reset
.meas tran v_up_rst max v(up_rst) from=4n to=28n
.meas tran v_dn_rst max v(dn_rst) from=4n to=28n

.end
