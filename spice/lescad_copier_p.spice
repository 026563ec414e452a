* Lescad P copier

.subckt lescad_copier_p samp deliv park g1 g1b g2 g2b g3 g3b g4 g4b g6 g6b vbn vbp vdda vssa

* memories
xmc x gc vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate 0.46 to 1.15 V at 20 uA
xmf x gf vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a twentieth of xmc: range for the coarse error, slow fine loop for low noise
xcgc gc vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: small coupling from d and small injection; the P coarse loop stays fast
xcgf gf vdda sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF: fine loop corrects the coarse error within the half cycle at 10 uA

* cascode
xmk d gk x x sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ body at x keeps gk above 0.2 V at ss_cold

* regulation amplifier
xma gk x vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long: x moves under 1 mV between sampling and delivery
xnl gk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA from the vbn diode
xcgk gk vdda sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ crossover near 55 MHz, 65 deg at ff_hot

* gate switches
xs3 gf g3 d vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closed for the whole sampling cycle: xmf is a diode in both steps
xs3d gf g3b gf vssa sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ not 0.42: gf takes a little over half the charge of xs3
xs4 gc g4 d vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 7 kohm at ff_hot against xcgc
xs4d gc g4b gc vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy of xs4, about half its width

* leakage cancellers
xlc gc vdda gc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reverse diode to vdda against the switch junctions
xlf gf vdda gf vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reverse diode: cancels the junction leakage of xs3 and xs3d on gf

* bus switches
xs1n d g1 samp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1: 0.38 V of overdrive at a 0.43 V bus (ss_cold)
xs1p d g1b samp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high Vt: an lvt pfet leaks at ff_hot once bus_b is high
xs2n d g2 deliv vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide: d stays below x - 0.1 V with bus_a at 0.7 V (ss_cold)
xs2p d g2b deliv vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt: the only device on at 0.8 V (ss_cold)
xs6n d g6 park vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: park_p near 0.7 V leaves little overdrive at ss_cold
xs6p d g6b park vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: conducts with d and park_p near 0.7 V at ss_cold


.ends lescad_copier_p
