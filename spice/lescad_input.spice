* Lescad input stage

.include lescad_driver.spice

.subckt lescad_input iin bus_a in_a vin_ref vbn vbp vdda vssa
x1 iin bus_a in_a vin_ref vbn vbp vdda vssa vg vg lescad_input_loop
.ends lescad_input

* Same stage with the loop opened between amplifier output vamp and gate vg
.subckt lescad_input_loop iin bus_a in_a vin_ref vbn vbp vdda vssa vamp vg

* Common gate and output cascode
xm1 x1 vg iin vdda sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ W=40: low Vsg at 20 uA, gm within 40:1 with the standing bias
xm2 out vk x1 vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt on a pfet_01v8 Vsg: x1 about 0.3 V below iin
xc1 vg vdda sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF: dominant pole, and the gate rides on vdda

* Cascode bias
xm3 vk vk vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pfet_01v8 diode at 0.6 uA, like xm1 at low input
xm4 vk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=8: about 0.6 uA from vbn
xc2 vk vdda sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF: vk rides on vdda

* Standing bias into iin
xm5 iin y vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 0.6 uA with 0.1 V across

* Reference of the standing bias, its drain held at v(iin)
xm6 dr y vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xm5
xm7 y vgr dr vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt common gate: holds the reference drain at v(iin)
xm8 y vcb sa vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt: about 0.25 V on xm9
xm9 sa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=8: about 0.6 uA from vbn
xc3 vgr vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: compensates the reference loop

* Standing bias removed at the output
xm10 out vcb sb vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xm8
xm11 sb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm9

* Zero-scale pedestal: 32 nA (1.6 LSB) more is removed than the standing bias, so that the
* converter's positive offset at 0 A (sensor shunt and copy settling) leaves an open sensor
* at code 0 (doc/attempts/overrange_code.md)
xm34 sb vbn pm vssa sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ two W=0.6 L=20 in series from vbn: 31 to 33 nA at all three corners; W=0.42 L=20 stops ngspice at ss_cold (Pclm below zero)
xm35 pm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as xm34

* Sink cascode bias
* A local copy of vbn, so that output steps do not kick the shared vbn line
xm12 vcb vcb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local diode as xbn in the bank, 2 uA
xm13 vcb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of vbp, 2 uA
xc4 vcb vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as xc2

* Loop amplifier
xm14 ta vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 uA tail sets the unity gain near 0.6 MHz
xm15 o1 vin_ref ta vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W=4 L=2: low offset against v(iin)
xm16 o2 iin ta vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm15
xm17 o1 o1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt loads: room for the pair near vdda
xm18 o2 o2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm17
xm19 vamp o1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm17
xm20 o3 o2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm17
xm21 o3 o3 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=8: low offset with vamp far from o3
xm22 vamp o3 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm21

* Reference loop amplifier
xm23 tr vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm21
xm24 r1 iin tr vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm12
xm25 vgr dr tr vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm12
xm26 r1 r1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm17
xm27 vgr r1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm17

* Dump near the bus level
xm28 dump dump vssa vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ N memory type at about twice its density
xm29 dump vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 uA holds the level with no input

* Steering
xd1 in_a on onb vdda vssa lescad_drv_bus
xm30 out on bus_a vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1 beside a W=2 lvt pfet, as the bank's steering gates
xm31 out onb bus_a vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: conducts at 0.9 V at ss_cold
xm32 out onb dump vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm30
xm33 out on dump vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm31

cw_iin iin vssa 20f $ estimated wire load
cw_vg vg vssa 5f $ estimated wire load
cw_out out vssa 5f $ estimated wire load
cw_dump dump vssa 5f $ estimated wire load
.ends lescad_input_loop
