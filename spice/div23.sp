.subckt div23 vdd vss en in modin p modout out

* clock and reset phases
xm1 clockb in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1  ; fo3 into the clocked pull-ups
xm2 clockb in vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xm3 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; static, minimum
xm4 enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* output state master, clocked aoi21, qm = not(out or modout and p) while in is low
* both masters are held low in reset, so a slave left open by a stopped clock never fights its reset device
xm5 pq1 enb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  ; static gate, so wide at no cost to any edge
xm6 pq2 in pq1 vdd sg13_lv_pmos w=3u l=0.13u ng=1  ; four-high stack, must lift qm to 80% of vdd within the clock low phase at ss
xm7 pq3 out pq2 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xm8 qm modout pq3 vdd sg13_lv_pmos w=3u l=0.13u ng=1  ; carries the whole pull-up with p high
xm9 qm p pq3 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xm10 qm clockb nq1 vss sg13_lv_nmos w=1.4u l=0.13u ng=1  ; half the pull-up, setup path only
xm11 nq1 out vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm12 nq1 modout nq2 vss sg13_lv_nmos w=1.4u l=0.13u ng=1
xm13 nq2 p vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
xm14 qm enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; holds qm low through reset

* output state slave, clocked inverter while in is high
xm15 qs in nq3 vss sg13_lv_nmos w=2u l=0.13u ng=1  ; rising out sets the next cell's clock
xm16 nq3 qm vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm17 pq4 qm vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1  ; falling out waits on clockb, so wider
xm18 qs clockb pq4 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xm19 qs en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; reset, out low
xm20 pq5 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; weak keeper while in is low
xm21 qs out pq5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm22 qs clockb nq4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm23 nq4 out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm24 out qs vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; next cell's clock input and own logic
xm25 out qs vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* end-of-cycle logic, nand of modin and out
xm26 dmb modin nm1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1  ; light load on modin and out
xm27 nm1 out vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xm28 dmb modin vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm29 dmb out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* modulus master, clocked inverter while in is low
xm30 pm1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; settles within the shortest low phase
xm31 mm dmb pm1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm32 mm clockb nm2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm33 nm2 dmb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm34 mm enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; holds mm low through reset

* modulus slave, clocked inverter while in is high
xm35 clockm in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1  ; own phase, light load for a fast falling modout
xm36 clockm in vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xm37 ms in nm3 vss sg13_lv_nmos w=2u l=0.13u ng=1  ; fast rising modout into the previous cell
xm38 nm3 mm vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm39 pm2 mm vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1  ; falling modout waits on clockm, so wider
xm40 ms clockm pm2 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xm41 ms en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; reset, modout low
xm42 pm3 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; weak keeper while in is low
xm43 ms modout pm3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm44 ms clockm nm4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm45 nm4 modout vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm46 modout ms vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; previous cell's modin and own logic
xm47 modout ms vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* wiring
cw1 in vss 1f  ; clock input over both flip-flops
cw2 clockb vss 1.5f
cw3 out vss 1f
cw4 modout vss 1f
.ends
