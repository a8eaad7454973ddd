.subckt coil p n vss

* winding
* 1.146 nH across p and n, with Q 10 at 3.7 GHz from the series resistance, which with the 57-unit
* varactor puts the bank's ends at 3.46 and 4.00 GHz at typical (model bench at tt, extracted tank)
l1 p winding_p 0.573n
r1 winding_p winding_n 2.66
l2 winding_n n 0.573n

* plate and substrate
* The kit has no inductor model, so this subcircuit alone uses ideal parts.
c1 p substrate_p 35f
r2 substrate_p vss 300
c2 n substrate_n 35f
r3 substrate_n vss 300
.ends
