* Lescad N copier

.subckt lescad_copier_n samp deliv park g1 g1b g2 g2b g3 g3b g4 g4b g6 vx vbn vbp vdda vssa

* memories
xmc x gc vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L=4: gm/ID 12 at 20 uA with the gate still inside the switch window at ss_cold
xmf x gf vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a tenth of xmc: range for the coarse error, slow fine loop for low noise
xcgc gc vssa sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.66 pF: diode loop above 75 deg, small injection and droop
xcgf gf vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF: fine loop corrects the coarse error within the half cycle at 10 uA

* cascode
xmk d gk x vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide: saturated with d at 0.43 V (ss_cold)

* regulation amplifier
xpt t vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA from the vbp diode
xpa o1 vx t t sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high Vt, body at t: gk reaches 1.2 V at ss_cold
xpb gk x t t sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xpa
xna o1 o1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: mirror pole well above crossover
xnb gk o1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xna
xcgk gk vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ crossover near 34 MHz, 76 deg

* gate switches
xs3 gf g3 d vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closed for the whole sampling cycle: xmf is a diode in both steps
xs3d gf g3b gf vssa sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ not 0.42: gf takes a little over half the charge of xs3
xs4 gc g4 d vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 5 kohm at ss_cold against xcgc
xs4d gc g4b gc vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy of xs4, about half its width

* Reverse diodes to vbn cancel most of the switch junction leakage at 125 C.
* vbn sits above both gates at every corner and is an N bias line, so the
* gates gain no capacitance to vdda.
xlc gc vbn gc vbn sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reverse diode: cancels the switch junction leakage on gc at 125 C
xlf gf vbn gf vbn sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reverse diode: cancels the junction leakage of xs3 and xs3d on gf

* bus switches
xs1n d g1 samp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1: 0.13 V of overdrive at ss_cold, the lvt pfet adds above 0.7 V
xs1p d g1b samp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, L=0.35 is the shortest lvt pfet: helps above 0.7 V
xs2n d g2 deliv vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1: 0.35 V of overdrive on bus_b at ss_cold
xs2p d g2b deliv vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high Vt: an lvt pfet leaks at ff_hot once bus_b is high
xs6n d g6 park vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no pfet: park_n idles near vdda at ff_hot


.ends lescad_copier_n
