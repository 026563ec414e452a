* Lescad switch drivers

* Gate switches S3, S4
.subckt lescad_drv_gate in out outb vdda vssa
xp1 n1 in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ short: opens in class 1
xn1 n1 in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=9: closes in class 3, 0.5 ns after class 2 at sf_cold
xc1 n1 vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ sets the slow edge with xn1
xp2 out n1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output inverter, twice the nfet: equal edges
xn2 out n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output inverter: 0.1 ns into about 10 fF
xp3 outb out vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for dummies, twice the nfet
xn3 outb out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xn2
.ends lescad_drv_gate

* Gate switches S3, S4 of an N copier: the complement that drives the dummies comes from the
* quiet supply vquiet, because a dummy's gate sits high while its gate node holds
.subckt lescad_drv_gate_quiet in out outb vquiet vdda vssa
xp1 n1 in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ short: opens in class 1
xn1 n1 in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=9: closes in class 3, 0.5 ns after class 2 at sf_cold
xc1 n1 vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ sets the slow edge with xn1
xp2 out n1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output inverter, twice the nfet: equal edges
xn2 out n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output inverter: 0.1 ns into about 10 fF
xp3 outb out vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for dummies, twice the nfet; its well on vquiet too
xn3 outb out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xn2
.ends lescad_drv_gate_quiet

* Sampling switch S1
.subckt lescad_drv_samp in out outb vdda vssa
xp1 n1 in vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=0.55: opens in class 2
xn1 n1 in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=9: closes in class 3, 0.5 ns after class 2 at sf_cold
xc1 n1 vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF: sets the slow edge with xn1 or xp1
xp2 out n1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output inverter, twice the nfet: equal edges
xn2 out n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output inverter: 0.1 ns into about 10 fF
xp3 outb out vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for transmission gates and dummies
xn3 outb out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xn2
.ends lescad_drv_samp

* Delivery S2, unit and input steering, comparator select
.subckt lescad_drv_bus in out outb vdda vssa
xp1 n1 in vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=1.2: opens in class 3 at ff
xn1 n1 in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=9: closes in class 3, 0.5 ns after class 2 at sf_cold
xc1 n1 vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF: sets the slow edge with xn1 or xp1
xp2 out n1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output inverter, twice the nfet: equal edges
xn2 out n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output inverter: 0.1 ns into about 10 fF
xp3 outb out vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for transmission gates and dummies
xn3 outb out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xn2
.ends lescad_drv_bus

* Park switch S6: make before the sampler's S1 opens, break after S1 or S2 closes
.subckt lescad_drv_park in out outb vdda vssa
xp1 n1 in vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=3.6: opens after class 3 closes
xn1 n1 in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=3: closes in class 2
xc1 n1 vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF: sets the slow edge with xn1 or xp1
xp2 out n1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output inverter, twice the nfet: equal edges
xn2 out n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output inverter: 0.1 ns into about 10 fF
xp3 outb out vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for transmission gates and dummies
xn3 outb out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xn2
.ends lescad_drv_park

* Comparator reset: the release is nfet-timed through an input inverter, so it
* keeps its 2 ns after class 3 at ff without growing at ss
.subckt lescad_drv_rst in out outb vdda vssa
xp0 inb in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input inverter, twice the nfet
xn0 inb in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input inverter: the release is then timed by the nfet xn1
xp1 n1 inb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ short: the assert edge is not timed
xn1 n1 inb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=18: release 2 ns after class 3 at ff_cold (L=20 stops the op at ss_cold)
xc1 n1 vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF: sets the slow edge with xn1 or xp1
xp2 outb n1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output inverter, twice the nfet: equal edges
xn2 outb n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output inverter: 0.1 ns into about 10 fF
xp3 out outb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output inverter, twice the nfet: equal edges
xn3 out outb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xn2
.ends lescad_drv_rst

* Latch strobe and other untimed lines
.subckt lescad_drv_fast in out outb vdda vssa
xp1 outb in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet: equal edges
xn1 outb in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ untimed: two minimum inverters
xp2 out outb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output inverter, twice the nfet: equal edges
xn2 out outb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output inverter: 0.1 ns into about 10 fF
.ends lescad_drv_fast

* Drivers of one N copier
.subckt lescad_drv_copier_n s1 s2 s3 s4 s6 g1 g1b g2 g2b g3 g3b g4 g4b g6 vdda vssa
xd1 s1 g1 g1b vdda vssa lescad_drv_samp
xd2 s2 g2 g2b vdda vssa lescad_drv_bus
xd3 s3 g3 g3b vquiet vdda vssa lescad_drv_gate_quiet
xd4 s4 g4 g4b vquiet vdda vssa lescad_drv_gate_quiet
xd6 s6 g6 g6b vdda vssa lescad_drv_park

* Supply of the dummy drives: vdda at DC, so the dummies' charge follows the supply range,
* and a pole near 80 kHz, so 1.1 MHz ripple stays off the held N gates
xrq vdda vquiet vssa sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 k: each dummy edge takes about 30 fC, a drop of about 10 mV
xcq vquiet vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF: a dummy edge dips vquiet by about 3 mV
.ends lescad_drv_copier_n

* Drivers of one P copier
.subckt lescad_drv_copier_p s1 s2 s3 s4 s6 g1 g1b g2 g2b g3 g3b g4 g4b g6 g6b vdda vssa
xd1 s1 g1 g1b vdda vssa lescad_drv_samp
xd2 s2 g2 g2b vdda vssa lescad_drv_bus
xd3 s3 g3 g3b vdda vssa lescad_drv_gate
xd4 s4 g4 g4b vdda vssa lescad_drv_gate
xd6 s6 g6 g6b vdda vssa lescad_drv_park
.ends lescad_drv_copier_p
