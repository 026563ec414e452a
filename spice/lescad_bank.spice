* Lescad reference bank

.include lescad_driver.spice

.subckt lescad_bank iref bus_a bus_b snk0_a snk1_a snk2_a src0_a src0_b src1_b src2_b vbn vbp vcn vcp vxn
+ vrst_a vrst_b vin_ref park_n park_p vdda vssa
xcore iref bus_a bus_b snk0_a snk1_a snk2_a src0_a src0_b src1_b src2_b vbn vbp vcn vcp vxn
+ vrst_a vrst_b vin_ref park_n park_p p2 vgp vbw vdda vssa lescad_bank_core
xfollower p2 vgp vbw vdda vssa lescad_bank_follower
.ends lescad_bank

* P reference gate drive: a level-shifted diode. The follower takes no current from p2,
* so the P reference copies the feed exactly and no amplifier offset reaches the units.
.subckt lescad_bank_follower p2 vgp vbw vdda vssa
xf1 vdda p2 vgp vgp sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt, body on its source in a p-well over deep nwell: vgp follows p2 at 1.1 MHz, which the body effect would move by 10 % of vdda ripple; p2 sits 0.58 V above vgp at ss_cold
xf2 vgp vbw vssa vssa sky130_fd_pr__nfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ 10x xb14, 20 uA: pulls the 110 pF of P gates down at start-up and puts their pole above 1 MHz
xcm p2 vdda sky130_fd_pr__cap_mim_m3_1 w=155 l=155 $ 48 pF to vdda: dominant pole of the P loop, sized for the follower's gain of 1 with its body tied, and p2 and the P gates follow supply ripple
.ends lescad_bank_follower

* Mirror arrays for the layout, so that gradients cancel. Every unit cell is two series halves,
* a (source side) and b (drain side), placed at point-symmetric positions about the array centre.
* N array, 2 rows of 7 with a dummy at each row end:
*   row 1: r0a s0a f0a s1a f1a s2a r1a
*   row 2: r1b s2b f1b s1b f0b s0b r0b
* P array, 2 rows of 5 with a dummy at each row end:
*   row 1: pr0a p0a p1a p2a pr1a
*   row 2: pr1b p2b p1b p0b pr0b
* Cascodes sit in a row of their own above each array in the same order, and the MIM of the
* follower covers the N array.
.subckt lescad_bank_core iref bus_a bus_b snk0_a snk1_a snk2_a src0_a src0_b src1_b src2_b vbn vbp vcn vcp vxn
+ vrst_a vrst_b vin_ref park_n park_p p2 vgp vbw vdda vssa

* Reference diode, two unit cells with a low-voltage cascode
xmr0a mr0m iref vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ stack of two L=20: W/L=2 gives gm/ID 9 at 10 uA (8 at ff_hot, still saturated at 0.28 V), 3200 um2 for matching
xmr0b nr0 iref mr0m vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as xmr0a
xcr0 iref vcn nr0 vssa sky130_fd_pr__nfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ wide and long: 0.1 V saturation, high gain
xmr1a mr1m iref vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ unit cell
xmr1b nr1 iref mr1m vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as xmr1a
xcr1 iref vcn nr1 vssa sky130_fd_pr__nfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ as xcr0

* Start-up path round the reference cascodes while vcn is still low. In operation iref sits
* below a threshold above nr0, and what leaks goes into the same main device.
xsu0 iref iref nr0 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds iref near 0.8 V at power-up instead of 1.2 V
xsu1 iref iref nr1 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsu0

* Gate line of the sink and feed cells, behind a resistor so that the diode settles on its own cells only
xrin iref ngu vssa sky130_fd_pr__res_high_po w=0.35 l=5.4 $ 5 k: 0.3 us with the 70 pF of unit gates

* Sink units
xms0a ms0m ngu vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ unit cell
xms0b ns0 ngu ms0m vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as xms0a
xcs0 nd0 vcn ns0 vssa sky130_fd_pr__nfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ as xcr0
xms1a ms1m ngu vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ unit cell
xms1b ns1 ngu ms1m vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as xms1a
xcs1 nd1 vcn ns1 vssa sky130_fd_pr__nfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ as xcr0
xms2a ms2m ngu vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ unit cell
xms2b ns2 ngu ms2m vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as xms2a
xcs2 nd2 vcn ns2 vssa sky130_fd_pr__nfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ as xcr0

* Feed of the P reference, two unit cells
xmf0a mf0m ngu vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ unit cell
xmf0b nf0 ngu mf0m vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as xmf0a
xcf0 p2 vcn nf0 vssa sky130_fd_pr__nfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ as xcr0
xmf1a mf1m ngu vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ unit cell
xmf1b nf1 ngu mf1m vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as xmf1a
xcf1 p2 vcn nf1 vssa sky130_fd_pr__nfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ as xcr0

* P reference, two unit cells, gate driven from p2 through the follower
xmpr0a mpr0m vgp vdda vdda sky130_fd_pr__pfet_01v8 w=84 l=20 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ stack of two L=20: W/L=2.1 gives gm/ID 5 at 10 uA for matching, 3360 um2
xmpr0b pr0 vgp mpr0m vdda sky130_fd_pr__pfet_01v8 w=84 l=20 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ as xmpr0a
xcpr0 p2 vcp pr0 vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ lvt: vcp stays above ground at ss_cold; W=50 saturates at 0.13 V in weak inversion with a quarter of the drain junction to the vdda well
xmpr1a mpr1m vgp vdda vdda sky130_fd_pr__pfet_01v8 w=84 l=20 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ unit cell
xmpr1b pr1 vgp mpr1m vdda sky130_fd_pr__pfet_01v8 w=84 l=20 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ as xmpr1a
xcpr1 p2 vcp pr1 vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as xcpr0

* Gate line of the source cells, behind a resistor so that the P loop drives the reference cells only
xrip vgp vgpu vssa sky130_fd_pr__res_high_po w=0.35 l=10.8 $ 10 k: with the 70 pF of unit gates, 0.7 us, so that the source units settle within 15 us of a late iref; 30 k took 21 us at ss_cold

* Source units
xmp0a mp0m vgpu vdda vdda sky130_fd_pr__pfet_01v8 w=84 l=20 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ unit cell
xmp0b ps0 vgpu mp0m vdda sky130_fd_pr__pfet_01v8 w=84 l=20 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ as xmp0a
xcp0 pd0 vcp ps0 vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as xcpr0: its drain junction is what a bus held by an N sampler sees of vdda ripple
xmp1a mp1m vgpu vdda vdda sky130_fd_pr__pfet_01v8 w=84 l=20 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ unit cell
xmp1b ps1 vgpu mp1m vdda sky130_fd_pr__pfet_01v8 w=84 l=20 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ as xmp1a
xcp1 pd1 vcp ps1 vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as xcpr0: its drain junction is what a bus held by an N sampler sees of vdda ripple
xmp2a mp2m vgpu vdda vdda sky130_fd_pr__pfet_01v8 w=84 l=20 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ unit cell
xmp2b ps2 vgpu mp2m vdda sky130_fd_pr__pfet_01v8 w=84 l=20 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ as xmp2a
xcp2 pd2 vcp ps2 vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as xcpr0: its drain junction is what a bus held by an N sampler sees of vdda ripple

* vbp and vbn
xb1a b1m iref vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ stack of the unit cell's length, W/L 4/5 of it: 8 uA
xb1b vbp iref b1m vssa sky130_fd_pr__nfet_01v8 w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ as xb1a
xb2a vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp reference diode: four W=2 L=2 units at 8 uA, whose gm holds vbp on vdda at 1.1 MHz
xb2b vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xb2a; one W=8 device would sit in another size bin of the model
xb2c vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xb2a
xb2d vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xb2a
xc1 vbp vdda sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF: switching transients and supply ripple stay off vbp
xb3 vbnd vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of vbp, 2 uA into the vbn diode
xb4 vbnd vbnd vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbn reference diode: the W=2 L=2 unit at 2 uA

* vbn carries gates only, so a filter keeps the ripple of xb3's current off it
xr6 vbnd vbn vssa sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 k: pole near 300 kHz with xc2 and the gates; 500 k left vbn 4 mV low 10 us after the ramp at ss_cold
xc2 vbn vssa sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF: also holds vbn against the drains that ride on vdda

* Cascode biases
xb5 vcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units of vbp: 8 uA charges the 20 pF of cascode gates within 3 us at start-up
xb6 vcn vcn cn vssa sky130_fd_pr__nfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ cascode density, same source level
xr2 cn vssa vssa sky130_fd_pr__res_high_po w=0.35 l=50 $ N main drains at 0.3 V with 8 uA
xc3 vcn vssa sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF: holds vcn while the units steer and keeps supply ripple off the sink cascodes; 8 pF behind xr2 held the units 0.1 % off for 15 us after a late iref at ff_hot
xr3 vdda cp vssa sky130_fd_pr__res_high_po w=0.35 l=58 $ P main drains 0.48 V below vdda with 8 uA
xb7 vcp vcp cp vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode density at 8 uA
xb8a b8m iref vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 8 uA from the reference, not from vbn, so p2 cannot hold vcp off; fast vcp at start-up
xb8b vcp iref b8m vssa sky130_fd_pr__nfet_01v8 w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ as xb8a
xc4 vcp vdda sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF to vdda: vcp sits behind about 60 k (xr3 and xb7), so the gate-drain capacitance of the five cascodes would otherwise carry the ripple of their drains onto it

* Follower sink bias
xb13 vbw vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of vbp, 2 uA into the follower's sink bias
xb14 vbw vbw vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion: biases the follower sink xf2 at 10x its current

* vxn
xb15 vxnd vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of vbp, 2 uA through the vxn resistor
xr4 vxnd vssa vssa sky130_fd_pr__res_high_po w=0.35 l=149.8 $ 150 k at 2 uA
xc7 vxnd vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* vxn carries gates only, so a filter keeps the ripple of xb15's current off the N copiers' x nodes
xr7 vxnd vxn vssa sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 k: pole near 190 kHz with xc13; 500 k left vxn 4 mV low 15 us after a late iref at ss_cold
xc13 vxn vssa sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF: holds vxn against the copier amplifiers' gate kicks

* vin_ref
xr5 vdda vin_ref vssa sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 k at 2 uA
xb16 vin_ref vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of vbn, 2 uA through the vin_ref resistor
xc8 vin_ref vdda sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF: vin_ref and so v(iin) ride on vdda at 1.1 MHz

* vrst_a and the gate of the bus_a dump follower
xb17 vgfa vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of vbp, 2 uA into the dump follower replica
xb18 vgfa vgfa vrst_a vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of xb20 at 2 uA
xb19 vrst_a vrst_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.93 l=4 ad=0.85 as=0.85 pd=6.44 ps=6.44 $ N memories, W=22 L=4 at 15 uA, scaled to 2 uA
xc9 vrst_a vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF: holds vrst_a while the bus resets
xc10 vgfa vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: switching transients stay off vgfa

* Dump for the sink units
xb20 vdda vgfa dump_a vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8x xb18: level matched near 16 uA
xb21 dump_a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA floor

* vrst_b
xb22 vrst_b vrst_b vdda vdda sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 ad=1.62 as=1.62 pd=11.78 ps=11.78 $ P memories, W=42 L=0.5 at 15 uA, scaled to 2 uA
xb23 vrst_b vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xb21
xc11 vrst_b vdda sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF: holds vrst_b while the bus resets

* Gate of the bus_b dump follower
xb24 mb mb vdda vdda sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 ad=1.62 as=1.62 pd=11.78 ps=11.78 $ matches xb22
xb25 vgfb vgfb mb vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of xb27 at 2 uA
xb26 vgfb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ goes to triode at ss_cold, the dump then sits higher
xc12 vgfb vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: switching transients stay off vgfb

* Dump for the source units
xb27 vssa vgfb dump_b vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 16x xb25, wide: lowest level with its gate at ground at ss_cold
xb28 dump_b vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA floor

* Park loads
xb29 park_n park_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ up to 40 uA
xb30 park_p park_p vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W=20: at most 0.7 V with 40 uA at ss_cold

* Sink steering
xds0 snk0_a sn0 snb0 vdda vssa lescad_drv_bus
xs0an nd0 sn0 bus_a vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1 beside a W=2 lvt pfet: the pair conducts from 0.4 to 1.35 V, small junction on the bus
xs0ap nd0 snb0 bus_a vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: conducts over the whole bus range
xs0dn nd0 snb0 dump_a vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0an
xs0dp nd0 sn0 dump_a vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0ap
xds1 snk1_a sn1 snb1 vdda vssa lescad_drv_bus
xs1an nd1 sn1 bus_a vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0an
xs1ap nd1 snb1 bus_a vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0ap
xs1dn nd1 snb1 dump_a vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0an
xs1dp nd1 sn1 dump_a vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0ap
xds2 snk2_a sn2 snb2 vdda vssa lescad_drv_bus
xs2an nd2 sn2 bus_a vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0an
xs2ap nd2 snb2 bus_a vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0ap
xs2dn nd2 snb2 dump_a vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0an
xs2dp nd2 sn2 dump_a vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0ap

* Source unit 0 steering, to its dump only when neither bus is selected
xdp0a src0_a pa0 pab0 vdda vssa lescad_drv_bus
xdp0b src0_b pb0 pbb0 vdda vssa lescad_drv_bus
xp0an pd0 pa0 bus_a vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0an
xp0ap pd0 pab0 bus_a vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0ap
xp0bn pd0 pb0 bus_b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0an
xp0bp pd0 pbb0 bus_b vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0ap
xp0cn pd0 pab0 pm0 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0an
xp0cp pd0 pa0 pm0 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0ap
xp0dn pm0 pbb0 dump_b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0an
xp0dp pm0 pb0 dump_b vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0ap

* Source units 1 and 2 steering
xdp1 src1_b pb1 pbb1 vdda vssa lescad_drv_bus
xp1bn pd1 pb1 bus_b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0an
xp1bp pd1 pbb1 bus_b vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0ap
xp1dn pd1 pbb1 dump_b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0an
xp1dp pd1 pb1 dump_b vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0ap
xdp2 src2_b pb2 pbb2 vdda vssa lescad_drv_bus
xp2bn pd2 pb2 bus_b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0an
xp2bp pd2 pbb2 bus_b vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0ap
xp2dn pd2 pbb2 dump_b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0an
xp2dp pd2 pb2 dump_b vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0ap

cw_iref iref vssa 20f $ estimated wire load
cw_p2 p2 vssa 10f $ estimated wire load
cw_ngu ngu vssa 20f $ estimated wire load
cw_vgpu vgpu vssa 20f $ estimated wire load
cw_vgp vgp vssa 20f $ estimated wire load
cw_dump_a dump_a vssa 10f $ estimated wire load
cw_dump_b dump_b vssa 10f $ estimated wire load
cw_vbn vbn vssa 20f $ estimated wire load
cw_vbp vbp vssa 20f $ estimated wire load
cw_vcn vcn vssa 20f $ estimated wire load
cw_vcp vcp vssa 20f $ estimated wire load
cw_vrst_a vrst_a vssa 20f $ estimated wire load
cw_vrst_b vrst_b vssa 20f $ estimated wire load
cw_vin_ref vin_ref vssa 20f $ estimated wire load
cw_vxn vxn vssa 20f $ estimated wire load
.ends lescad_bank_core
