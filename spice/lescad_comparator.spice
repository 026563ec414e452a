* Lescad current comparator

.include lescad_driver.spice

.subckt lescad_comparator bus_a bus_b cmp cmp_sel_a cmp_sel_b cmp_rst cmp_lat vrst_a vrst_b vbn vbp vdda vssa

* Drivers
xdma cmp_sel_a mux_a mux_ab vdda vssa lescad_drv_bus
xdmb cmp_sel_b mux_b mux_bb vdda vssa lescad_drv_bus
xdla cmp_sel_a lvl_a lvl_ab vdda vssa lescad_drv_bus
xdlb cmp_sel_b lvl_b lvl_bb vdda vssa lescad_drv_bus
xdca cmp_sel_a en_a en_ab vdda vssa lescad_drv_bus
xdcb cmp_sel_b en_b en_bb vdda vssa lescad_drv_bus
xdri cmp_rst rst_in rst_inb vdda vssa lescad_drv_rst
xdrd cmp_rst rst_dm rst_dmb vdda vssa lescad_drv_rst
* The preamp is zeroed at the rising edge, before class 3 brings the bus current
xdzi cmp_rst az_in az_inb vdda vssa lescad_drv_fast
xdzd cmp_rst az_dm az_dmb vdda vssa lescad_drv_fast
xdl cmp_lat strobe strobe_b vdda vssa lescad_drv_fast

* Input mux
xm1 bus_a mux_a cin vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W=2: conducts to 0.75 V at ss_cold
xm2 bus_a mux_ab cin vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes over above 0.7 V
xm3 bus_b mux_b cin vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm1
xm4 bus_b mux_bb cin vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm2
cw_cin cin vssa 5f $ estimated wire load

* Reset level mux
xm5 vrst_a lvl_a vrsel vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1: passes vrst_a only, no DC current
xm6 vrst_a lvl_ab vrsel vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pfet half of the level mux, L=0.35 is its shortest
xm7 vrst_b lvl_b vrsel vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm5
xm8 vrst_b lvl_bb vrsel vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: vrst_b reaches 1.3 V at ff_hot
cw_vrsel vrsel vssa 5f $ estimated wire load

* Reset of cin and its dummy
xm9 cin rst_in vrsel vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: small release step
xm10 cin rst_inb vrsel vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet half of the reset gate, minimum
xm11 cdummy rst_dm vrsel vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xm9
xm12 cdummy rst_dmb vrsel vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xm10
xc1 cdummy vssa sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 $ 150 fF: nominal bus, same release step as cin
cw_cdummy cdummy vssa 5f $ estimated wire load

* Local tail bias
xb1 tail_bias vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of vbn, 2 uA
xb2 tail_bias tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt diode: low drop for the tails at ss_cold

* Preamp, zeroed in reset and integrating after it
xp0 tail_pre tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 2 uA
xp1 pre_in cin tail_pre vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ body at vdda: tail motion must not couple into cin
xp2 pre_dm cdummy tail_pre vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset is zeroed, so small and fast
xp3 pre_in hold_in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=4: low gm, large hold capacitance
xp4 pre_dm hold_dm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp3
xp5 pre_in az_in hold_in vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ zeroing switch, twice the width of its dummy xp6
xp6 hold_in az_inb hold_in vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy takes back the injection
xp7 pre_dm az_dm hold_dm vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xp5
xp8 hold_dm az_dmb hold_dm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp6
cw_pre_in pre_in vssa 2f $ estimated wire load
cw_pre_dm pre_dm vssa 2f $ estimated wire load

* Latch
xl0 lat_tail strobe vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W=2: latch tail; a 1 uA decision takes 0.5 to 1 ns
xl1 lat_in pre_in lat_tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: preamp outputs sit near 0.5 V
xl2 lat_dm pre_dm lat_tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xl1
xl3 out_in out_dm lat_in vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair, minimum length for speed
xl4 out_dm out_in lat_dm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xl3
xl5 out_in out_dm vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair, minimum length for speed
xl6 out_dm out_in vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xl5
xl7 out_in strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum width: small kick back
xl8 out_dm strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xl7
xl9 lat_in strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xl7
xl10 lat_dm strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xl7

* SR latch
xs1 q out_dm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SR latch gate, drives the output buffer
xs2 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xs1
xs3 q out_dm s1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SR latch gate, as xs1
xs4 s1 qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xs3
xs5 qb out_in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xs1
xs6 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xs1
xs7 qb out_in s2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xs3
xs8 s2 q vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xs3

* Output buffer
xs9 qn q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xs1
xs10 qn q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output buffer, minimum size
xs11 cmp qn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xs1
xs12 cmp qn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xs10

* Clamp tail, 10 units
xc1_0 tail_clamp tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=4: tail current holds against its drain swing
xc1_1 tail_clamp tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xc1_0
xc1_2 tail_clamp tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xc1_0
xc1_3 tail_clamp tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xc1_0
xc1_4 tail_clamp tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xc1_0
xc1_5 tail_clamp tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xc1_0
xc1_6 tail_clamp tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xc1_0
xc1_7 tail_clamp tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xc1_0
xc1_8 tail_clamp tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xc1_0
xc1_9 tail_clamp tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xc1_0
cw_tail_clamp tail_clamp vssa 3f $ estimated wire load

* Clamp pair, referred to the selected reset level
xc2 clamp_in cin tail_clamp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ WL=8: 5 mV sigma on the deadband
xc3 clamp_ref vrsel tail_clamp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ body at vdda: raises the tail for drain headroom at ff_hot

* Deadband sinks
* The sinks are units of a tail unit, so the deadband follows the tail over
* corners. Each side sinks a little more than its half of the tail, and both
* diodes stay off until the pair is steered by about 40 mV. The source side
* sinks half a unit less, which makes up for the pull-up on source_gate.
xc18 deadband deadband vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the sink units, one tail unit through it
xc19 deadband tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xc1_0
xc4_0 clamp_in deadband vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc18: 5.5 units on the source side
xc4_1 clamp_in deadband vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc4_0
xc4_2 clamp_in deadband vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc4_0
xc4_3 clamp_in deadband vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc4_0
xc4_4 clamp_in deadband vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc4_0
xc4_5 clamp_in deadband vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit
xc5_0 clamp_ref deadband vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc18: 6 units on the sink side
xc5_1 clamp_ref deadband vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc5_0
xc5_2 clamp_ref deadband vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc5_0
xc5_3 clamp_ref deadband vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc5_0
xc5_4 clamp_ref deadband vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc5_0
xc5_5 clamp_ref deadband vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc5_0
cw_deadband deadband vssa 2f $ estimated wire load
cw_clamp_in clamp_in vssa 2f $ estimated wire load
cw_clamp_ref clamp_ref vssa 2f $ estimated wire load

* Sink clamp
xc6 clamp_ref clamp_ref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5: off leakage at 125 C
xc7 sink clamp_ref vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6x xc6 sets the clamp gain
xc8 bus_a en_a sink vssa sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source stays low, full drive at any bus level
xc9 bus_b en_b sink vssa sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.25: unselected leakage 40 pA at ff_hot
cw_sink sink vssa 5f $ estimated wire load

* Source clamp
xc10 clamp_in clamp_in vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xc6
xc11 source_gate clamp_in vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x: makes up for the second output gate
xc12 source_gate source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.35: L=0.15 leaks 0.2 uA at ff_hot
xc13 source_gate tail_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA pull-up: the diode alone takes microseconds to let go
xc14 bus_a source_gate top_a vdda sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one per bus: no node left floating on a bus
xc15 top_a en_ab vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable on the supply side
xc16 bus_b source_gate top_b vdda sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xc14
xc17 top_b en_bb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xc15
cw_source_gate source_gate vssa 2f $ estimated wire load

.ends lescad_comparator
