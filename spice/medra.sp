.subckt medra vdd vss en rst ref n0 n1 n2 n3 n4 n5 icp0 icp1 icp2 icp3 b0 b1 b2 b3 pre0 pre1 div clk_out vctrl

* bias and loop
xbias vdd vss en ipump iladder ivco icml ibuf bias
* the detector is also held while a tap drives the filter, so the pump cannot fight the ladder during search and calibration
xdetector_hold detector_rst rst pre0 pre1 vdd vss sg13g2_or3_1
xpfd vdd vss detector_rst ref div up upb dn dnb pfd
xcp vdd vss en up upb dn dnb ipump icp0 icp1 icp2 icp3 vctrl cp
xlf vctrl vc1 vss lf
xprecharge vdd vss iladder pre0 pre1 vctrl vc1 precharge

* oscillator and dividers
xvco vdd vss en ivco ibuf vctrl b0 b1 b2 b3 outp outn clk vco
xhold divider_en rst vdd vss sg13g2_inv_1
xmmd vdd vss divider_en icml outp outn n0 n1 n2 n3 n4 n5 div mmd
xdiv2 vdd vss en clk clk_out div2_out
.ends
