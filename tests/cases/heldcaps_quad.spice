* Hand-written quad for the held-gate capacitance tests

.subckt lescad_inv a y vdda vssa
C1 a vssa 99f
.ends lescad_inv

.subckt lescad_quad bus_a bus_b vbn vdda vssa
* N1: MIMs of 10 x 10 and 5 x 5 um once the kit's 0.025 um is taken off
X0 xn1_gc vssa sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
X1 xn1_gf vssa sky130_fd_pr__cap_mim_m3_1 w=5.025 l=5.025
X2 xn1_x xn1_gc vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X3 xn1_x xn1_gf vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X4 xn1_d n1_g4 xn1_gc vssa sky130_fd_pr__nfet_01v8_lvt ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
Cw0 xn1_gc vssa 20f
Cw1 xn1_gc vbn 0.1f
Cw2 xn1_gf vssa 5e-15
Cw3 vssa xn1_x 10f
Cw4 xn1_x xn1_gf 50a

* N2: as N1, with 1 fF more on its coarse gate and 0.2 fF from x on its fine gate
X5 xn2_gc vssa sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
X6 xn2_gf vssa sky130_fd_pr__cap_mim_m3_1 w=5.025 l=5.025
X7 xn2_x xn2_gc vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X8 xn2_x xn2_gf vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
Cw5 xn2_gc vssa 21f
Cw6 xn2_gc vbn 0.1f
Cw7 xn2_gf vssa 5f
Cw8 xn2_x vssa 10f
Cw9 xn2_gf xn2_x 0.2f

* P1
X9 xp1_gc vdda sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
X10 xp1_gf vdda sky130_fd_pr__cap_mim_m3_1
+ w=5.025 l=5.025
X11 xp1_x xp1_gc vdda vdda sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X12 xp1_x xp1_gf vdda vdda sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Cw10 xp1_gc vdda 30f
Cw11 xp1_gc vssa 2f
Cw12 xp1_gf vdda 10f $ to the well
Cw13 xp1_gf vssa 1.0fF
Cw14 xp1_gf xp1_x 0.5e-15
Cw15 xp1_x vdda 20f

* P2
X13 xp2_gc vdda sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
X14 xp2_gf vdda sky130_fd_pr__cap_mim_m3_1 w=5.025 l=5.025
X15 xp2_x xp2_gc vdda vdda sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X16 xp2_x xp2_gf vdda vdda sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Cw16 xp2_gc vdda 30f
Cw17 xp2_gc vssa 1f
Cw18 xp2_gf vdda 10f
Cw19 xp2_gf vssa 0.5f
Cw20 xp2_x vdda 20f
.ends lescad_quad
