Lescad copy bench

.include ../spice/lescad_bank.spice
.include ../spice/lescad_input.spice
.include ../spice/lescad_quad.spice
.include ../spice/lescad_quad_drivers.spice
.include ../spice/lescad_comparator.spice
* the external samplers are plain copiers, also when the quad is extracted
.include ../spice/lescad_copier_n.spice
.include ../spice/lescad_copier_p.spice

* no KLU: with it the operating point at ss_cold fails and the run starts from a dead bank
.options method=gear

* supply through its source resistance
vsupply supply 0 {vdd}
rsupply supply vdda 1

* sensor: 20 uA for the first round, 10 uA from 700 ns for the second,
* returned to vdda through 10 Mohm || 1 pF
isensor vdda iin pwl(0 20u 700n 20u 710n 10u)
rsensor vdda iin 10meg
csensor vdda iin 1p

* reference: a cascoded bias-block output with its routing
ireference vdda iref 20u
rreference vdda iref 1g
creference iref 0 0.5p

* bank, input stage, quad with its drivers, comparator
xbank iref bus_a bus_b snk0_a 0 0 src0_a src0_b 0 0 vbn vbp vcn vcp vxn
+ vrst_a vrst_b vin_ref park_n park_p vdda 0 lescad_bank
xinput iin in_out in_a vin_ref vbn vbp vdda 0 lescad_input
vam_a in_out bus_a 0
xqd n1_s1 n1_s2 n1_s3 n1_s4 n1_s6 n2_s1 n2_s2 n2_s3 n2_s4 n2_s6 p1_s1 p1_s2 p1_s3 p1_s4
+ p1_s6 p2_s1 p2_s2 p2_s3 p2_s4 p2_s6 n1_g1 n1_g1b n1_g2 n1_g2b n1_g3 n1_g3b n1_g4
+ n1_g4b n1_g6 n2_g1 n2_g1b n2_g2 n2_g2b n2_g3 n2_g3b n2_g4 n2_g4b n2_g6 p1_g1 p1_g1b
+ p1_g2 p1_g2b p1_g3 p1_g3b p1_g4 p1_g4b p1_g6 p1_g6b p2_g1 p2_g1b p2_g2 p2_g2b p2_g3 p2_g3b
+ p2_g4 p2_g4b p2_g6 p2_g6b vdda 0 lescad_quad_drivers
xq bus_a bus_b park_n park_p n1_g1 n1_g1b n1_g2 n1_g2b n1_g3 n1_g3b n1_g4 n1_g4b n1_g6 n2_g1
+ n2_g1b n2_g2 n2_g2b n2_g3 n2_g3b n2_g4 n2_g4b n2_g6 p1_g1 p1_g1b p1_g2 p1_g2b p1_g3 p1_g3b
+ p1_g4 p1_g4b p1_g6 p1_g6b p2_g1 p2_g1b p2_g2 p2_g2b p2_g3 p2_g3b p2_g4 p2_g4b p2_g6
+ p2_g6b vxn vbn vbp vdda 0 lescad_quad
xcomp bus_a bus_b cmp cmp_sel_a cmp_sel_b cmp_rst cmp_lat vrst_a vrst_b vbn vbp vdda 0 lescad_comparator
ccmp cmp 0 2f

* routing between the blocks, as in lescad_adc
cw_bus_a bus_a 0 20f
cw_bus_b bus_b 0 20f
cw_park_n park_n 0 15f
cw_park_p park_p 0 15f
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f
cw_vxn vxn 0 10f
cw_vrst_a vrst_a 0 10f
cw_vrst_b vrst_b 0 10f
cw_vin_ref vin_ref 0 10f
cw_iin iin 0 20f

* External P sampler on bus_b behind ammeter vm_px, where P1 would sample.
* It stays in its coarse step in a measured cycle, which settles the bus fully.
vm_px px_in bus_b 0
xpxd px_s1 0 px_s3 px_s4 px_s6 px_g1 px_g1b px_g2 px_g2b px_g3 px_g3b px_g4 px_g4b px_g6 px_g6b vdda 0 lescad_drv_copier_p
xpx px_in bus_a park_px px_g1 px_g1b px_g2 px_g2b px_g3 px_g3b px_g4 px_g4b px_g6 px_g6b vbn vbp vdda 0 lescad_copier_p
xpkp park_px park_px 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the bank's park_p load

* External N copier on bus_a behind ammeter vm_nx, where N1 would sample. It
* also samples iin and delivers it into P1 on bus_b behind ammeter vam_b.
vm_nx bus_a nx_in 0
vam_b bus_b nx_out 0
xnxd nx_s1 nx_s2 nx_s3 nx_s4 nx_s6 nx_g1 nx_g1b nx_g2 nx_g2b nx_g3 nx_g3b nx_g4 nx_g4b nx_g6 vdda 0 lescad_drv_copier_n
xnx nx_in nx_out park_nx nx_g1 nx_g1b nx_g2 nx_g2b nx_g3 nx_g3b nx_g4 nx_g4b nx_g6 vxn vbn vbp vdda 0 lescad_copier_n
xpkn park_nx park_nx vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the bank's park_n load

* Controls, 125 ns cycles with the coarse step in the first half, into the
* blocks' own drivers. c0 to c3 preload every copier. In the first round N1
* holds 20 uA from the end of c3 to the end of c7 (500 ns) and P1 from the end
* of c8 to the end of c12, each through a compare at one U from the real clamp
* and deliveries. The second round repeats it 11 cycles later at 10 uA.
* N1 preloads in c1, samples iin in c3 and c14, delivers into xpx in c4, c7, c15 and c18, compares in c6 and c17
vn1_s1 n1_s1 0 pwl(0 0 125n 0 125.2n {vdd} 250n {vdd} 250.2n 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0 1750n 0 1750.2n {vdd} 1875n {vdd} 1875.2n 0)
vn1_s2 n1_s2 0 pwl(0 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 750n 0 750.2n {vdd} 1000n {vdd} 1000.2n 0 1875n 0 1875.2n {vdd} 2000n {vdd} 2000.2n 0 2125n 0 2125.2n {vdd} 2375n {vdd} 2375.2n 0)
vn1_s3 n1_s3 0 pwl(0 0 125n 0 125.2n {vdd} 250n {vdd} 250.2n 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0 1750n 0 1750.2n {vdd} 1875n {vdd} 1875.2n 0)
vn1_s4 n1_s4 0 pwl(0 0 125n 0 125.2n {vdd} 187.5n {vdd} 187.7n 0 375n 0 375.2n {vdd} 437.5n {vdd} 437.7n 0 1750n 0 1750.2n {vdd} 1812.5n {vdd} 1812.7n 0)
vn1_s6 n1_s6 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 250n 0 250.2n {vdd} 375n {vdd} 375.2n 0 625n 0 625.2n {vdd} 750n {vdd} 750.2n 0 1000n 0 1000.2n {vdd} 1750n {vdd} 1750.2n 0 2000n 0 2000.2n {vdd} 2125n {vdd} 2125.2n 0 2375n 0 2375.2n {vdd})
* N2 preloads in c0, delivers into xpx in c1, P2 in c2 and P1 in c3, samples P2 + U in c4 and c15, delivers in c9 and c20
vn2_s1 n2_s1 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 1875n 0 1875.2n {vdd} 2000n {vdd} 2000.2n 0)
vn2_s2 n2_s2 0 pwl(0 0 125n 0 125.2n {vdd} 500n {vdd} 500.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 2500n 0 2500.2n {vdd} 2625n {vdd} 2625.2n 0)
vn2_s3 n2_s3 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 1875n 0 1875.2n {vdd} 2000n {vdd} 2000.2n 0)
vn2_s4 n2_s4 0 pwl(0 {vdd} 62.5n {vdd} 62.7n 0 500n 0 500.2n {vdd} 562.5n {vdd} 562.7n 0 1875n 0 1875.2n {vdd} 1937.5n {vdd} 1937.7n 0)
vn2_s6 n2_s6 0 pwl(0 0 625n 0 625.2n {vdd} 1125n {vdd} 1125.2n 0 1250n 0 1250.2n {vdd} 1875n {vdd} 1875.2n 0 2000n 0 2000.2n {vdd} 2500n {vdd} 2500.2n 0 2625n 0 2625.2n {vdd})
* P1 preloads in c3, samples xnx in c8 and c19, delivers into xnx in c9, c12, c20 and c23, compares in c11 and c22
vp1_s1 p1_s1 0 pwl(0 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0 1000n 0 1000.2n {vdd} 1125n {vdd} 1125.2n 0 2375n 0 2375.2n {vdd} 2500n {vdd} 2500.2n 0)
vp1_s2 p1_s2 0 pwl(0 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 1375n 0 1375.2n {vdd} 1625n {vdd} 1625.2n 0 2500n 0 2500.2n {vdd} 2625n {vdd} 2625.2n 0 2750n 0 2750.2n {vdd})
vp1_s3 p1_s3 0 pwl(0 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0 1000n 0 1000.2n {vdd} 1125n {vdd} 1125.2n 0 2375n 0 2375.2n {vdd} 2500n {vdd} 2500.2n 0)
vp1_s4 p1_s4 0 pwl(0 0 375n 0 375.2n {vdd} 437.5n {vdd} 437.7n 0 1000n 0 1000.2n {vdd} 1062.5n {vdd} 1062.7n 0 2375n 0 2375.2n {vdd} 2437.5n {vdd} 2437.7n 0)
vp1_s6 p1_s6 0 pwl(0 {vdd} 375n {vdd} 375.2n 0 500n 0 500.2n {vdd} 1000n {vdd} 1000.2n 0 1250n 0 1250.2n {vdd} 1375n {vdd} 1375.2n 0 1625n 0 1625.2n {vdd} 2375n {vdd} 2375.2n 0 2625n 0 2625.2n {vdd} 2750n {vdd} 2750.2n 0)
* P2 preloads in c2, delivers onto bus_a in c4 and c15, samples N2 - U in c9 and c20
vp2_s1 p2_s1 0 pwl(0 0 250n 0 250.2n {vdd} 375n {vdd} 375.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 2500n 0 2500.2n {vdd} 2625n {vdd} 2625.2n 0)
vp2_s2 p2_s2 0 pwl(0 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 1875n 0 1875.2n {vdd} 2000n {vdd} 2000.2n 0)
vp2_s3 p2_s3 0 pwl(0 0 250n 0 250.2n {vdd} 375n {vdd} 375.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 2500n 0 2500.2n {vdd} 2625n {vdd} 2625.2n 0)
vp2_s4 p2_s4 0 pwl(0 0 250n 0 250.2n {vdd} 312.5n {vdd} 312.7n 0 1125n 0 1125.2n {vdd} 1187.5n {vdd} 1187.7n 0 2500n 0 2500.2n {vdd} 2562.5n {vdd} 2562.7n 0)
vp2_s6 p2_s6 0 pwl(0 {vdd} 250n {vdd} 250.2n 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0 625n 0 625.2n {vdd} 1125n {vdd} 1125.2n 0 1250n 0 1250.2n {vdd} 1875n {vdd} 1875.2n 0 2000n 0 2000.2n {vdd} 2500n {vdd} 2500.2n 0 2625n 0 2625.2n {vdd})
* xnx samples iin in c2 and c13, delivers into P1 in c8 and c19, stays in its coarse step in c9, c12, c20 and c23
vnx_s1 nx_s1 0 pwl(0 0 250n 0 250.2n {vdd} 375n {vdd} 375.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 1500n 0 1500.2n {vdd} 1750n {vdd} 1750.2n 0 2500n 0 2500.2n {vdd} 2625n {vdd} 2625.2n 0 2875n 0 2875.2n {vdd})
vnx_s2 nx_s2 0 pwl(0 0 1000n 0 1000.2n {vdd} 1125n {vdd} 1125.2n 0 2375n 0 2375.2n {vdd} 2500n {vdd} 2500.2n 0)
vnx_s3 nx_s3 0 pwl(0 0 250n 0 250.2n {vdd} 375n {vdd} 375.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 1500n 0 1500.2n {vdd} 1750n {vdd} 1750.2n 0 2500n 0 2500.2n {vdd} 2625n {vdd} 2625.2n 0 2875n 0 2875.2n {vdd})
vnx_s4 nx_s4 0 pwl(0 0 250n 0 250.2n {vdd} 312.5n {vdd} 312.7n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 1500n 0 1500.2n {vdd} 1687.5n {vdd} 1687.7n 0 2500n 0 2500.2n {vdd} 2625n {vdd} 2625.2n 0 2875n 0 2875.2n {vdd})
vnx_s6 nx_s6 0 pwl(0 {vdd} 250n {vdd} 250.2n 0 375n 0 375.2n {vdd} 1000n {vdd} 1000.2n 0 1250n 0 1250.2n {vdd} 1500n {vdd} 1500.2n 0 1750n 0 1750.2n {vdd} 2375n {vdd} 2375.2n 0 2625n 0 2625.2n {vdd} 2875n {vdd} 2875.2n 0)
* xpx preloads from N2 in c1, so that it parks at the bank's park level as P1 and P2 do;
* left unloaded, its memory starts fully on, park_px climbs to 1.4 V and its open lvt
* delivery switch leaks 50 nA onto bus_a at ff, 1.62 V, 125 C while N1 samples.
* It stays in its coarse step in c4, c7, c15 and c18
vpx_s1 px_s1 0 pwl(0 0 125n 0 125.2n {vdd} 250n {vdd} 250.2n 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 875n 0 875.2n {vdd} 1000n {vdd} 1000.2n 0 1875n 0 1875.2n {vdd} 2000n {vdd} 2000.2n 0 2250n 0 2250.2n {vdd} 2375n {vdd} 2375.2n 0)
vpx_s3 px_s3 0 pwl(0 0 125n 0 125.2n {vdd} 250n {vdd} 250.2n 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 875n 0 875.2n {vdd} 1000n {vdd} 1000.2n 0 1875n 0 1875.2n {vdd} 2000n {vdd} 2000.2n 0 2250n 0 2250.2n {vdd} 2375n {vdd} 2375.2n 0)
vpx_s4 px_s4 0 pwl(0 0 125n 0 125.2n {vdd} 187.5n {vdd} 187.7n 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 875n 0 875.2n {vdd} 1000n {vdd} 1000.2n 0 1875n 0 1875.2n {vdd} 2000n {vdd} 2000.2n 0 2250n 0 2250.2n {vdd} 2375n {vdd} 2375.2n 0)
vpx_s6 px_s6 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 250n 0 250.2n {vdd} 500n {vdd} 500.2n 0 625n 0 625.2n {vdd} 875n {vdd} 875.2n 0 1000n 0 1000.2n {vdd} 1875n {vdd} 1875.2n 0 2000n 0 2000.2n {vdd} 2250n {vdd} 2250.2n 0 2375n 0 2375.2n {vdd})

* steering; the input reaches bus_a in c2, c3, c13 and c14
vin_a in_a 0 pwl(0 0 250n 0 250.2n {vdd} 500n {vdd} 500.2n 0 1625n 0 1625.2n {vdd} 1875n {vdd} 1875.2n 0)
vsrc0_a src0_a 0 pwl(0 {vdd} 250n {vdd} 250.2n 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 1875n 0 1875.2n {vdd} 2000n {vdd} 2000.2n 0)
* the compares take one unit more in the first round, where 20 uA is held
vsrc0_b src0_b 0 pwl(0 0 750n 0 750.2n {vdd} 875n {vdd} 875.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 2500n 0 2500.2n {vdd} 2625n {vdd} 2625.2n 0)
vsnk0_a snk0_a 0 pwl(0 0 1375n 0 1375.2n {vdd} 1500n {vdd} 1500.2n 0)

* comparator: select and reset in the idle half cycle before each compare, latch in its second half
vsel_b cmp_sel_b 0 pwl(0 0 687.5n 0 687.7n {vdd} 875n {vdd} 875.2n 0 2062.5n 0 2062.7n {vdd} 2250n {vdd} 2250.2n 0)
vsel_a cmp_sel_a 0 pwl(0 0 1312.5n 0 1312.7n {vdd} 1500n {vdd} 1500.2n 0 2687.5n 0 2687.7n {vdd} 2875n {vdd} 2875.2n 0)
vrst cmp_rst 0 pwl(0 0 687.5n 0 687.7n {vdd} 750n {vdd} 750.2n 0 1312.5n 0 1312.7n {vdd} 1375n {vdd} 1375.2n 0 2062.5n 0 2062.7n {vdd} 2125n {vdd} 2125.2n 0 2687.5n 0 2687.7n {vdd} 2750n {vdd} 2750.2n 0)
vlat cmp_lat 0 pwl(0 0 812.5n 0 812.7n {vdd} 875n {vdd} 875.2n 0 1437.5n 0 1437.7n {vdd} 1500n {vdd} 1500.2n 0 2187.5n 0 2187.7n {vdd} 2250n {vdd} 2250.2n 0 2812.5n 0 2812.7n {vdd} 2875n {vdd} 2875.2n 0)

.control
set num_threads=1
option reltol=1e-4
save i(vam_a) i(vam_b) i(vm_px) i(vm_nx) v(bus_a) v(bus_b) v(vrst_a) v(vrst_b) v(vdda)
+ v(n1_g3) v(n1_g1b) v(n2_g1) v(p2_g2) v(xinput.x1.on) v(xbank.xcore.pa0)
+ v(p1_g3) v(p1_g1b) v(p2_g1) v(n2_g2) v(nx_g2) v(xbank.xcore.pb0)
+ v(xcomp.rst_in) v(n1_g2)
tran 0.5n 3000n 0 2n
let vh = v(vdda)[0]/2

* measure the sampled and delivered currents of both rounds
meas tran in_n avg i(vam_a) from=493n to=499.5n
meas tran early_n avg i(vm_px) from=618n to=624.5n
meas tran out_n avg i(vm_px) from=993n to=999.5n
meas tran in_p avg i(vam_b) from=1118n to=1124.5n
meas tran early_p avg i(vm_nx) from=1243n to=1249.5n
meas tran out_p avg i(vm_nx) from=1618n to=1624.5n
meas tran in_n10 avg i(vam_a) from=1868n to=1874.5n
meas tran out_n10 avg i(vm_px) from=2368n to=2374.5n
meas tran in_p10 avg i(vam_b) from=2493n to=2499.5n
meas tran out_p10 avg i(vm_nx) from=2993n to=2999.5n

* bus levels in the compares of the first round, against the reset levels
let dev_b = v(bus_b) - v(vrst_b)
let dev_a = v(bus_a) - v(vrst_a)
meas tran cmp_n avg dev_b from=800n to=812n
meas tran cmp_p avg dev_a from=1425n to=1437n

* time the switch edges on bus_a at the end of N1 sampling
meas tran t_s3n when v(n1_g3)=$&vh fall=1 from=499n to=505n
meas tran t_n1s1 when v(n1_g1b)=$&vh rise=1 from=499n to=515n
meas tran t_n2s1 when v(n2_g1)=$&vh rise=1 from=499n to=515n
meas tran t_p2s2 when v(p2_g2)=$&vh rise=1 from=499n to=515n
meas tran t_ain when v(xinput.x1.on)=$&vh fall=1 from=499n to=515n
meas tran t_aunit when v(xbank.xcore.pa0)=$&vh rise=1 from=499n to=515n
let gap_n = 1e9*(t_n1s1 - t_s3n)
let next_n = min(min(t_n2s1, t_p2s2), min(t_ain, t_aunit))
let gap3_n = 1e9*(next_n - t_n1s1)

* time the switch edges on bus_b at the end of P1 sampling
meas tran t_s3p when v(p1_g3)=$&vh fall=1 from=1124n to=1130n
meas tran t_p1s1 when v(p1_g1b)=$&vh rise=1 from=1124n to=1140n
meas tran t_p2s1 when v(p2_g1)=$&vh rise=1 from=1124n to=1140n
meas tran t_n2s2 when v(n2_g2)=$&vh rise=1 from=1124n to=1140n
meas tran t_bout when v(nx_g2)=$&vh fall=1 from=1124n to=1140n
meas tran t_bunit when v(xbank.xcore.pb0)=$&vh rise=1 from=1124n to=1140n
let gap_p = 1e9*(t_p1s1 - t_s3p)
let next_p = min(min(t_p2s1, t_n2s2), min(t_bout, t_bunit))
let gap3_p = 1e9*(next_p - t_p1s1)

* time the comparator's reset release against the class-3 closings on bus_b before the first compare
meas tran t_rel when v(xcomp.rst_in)=$&vh fall=1 from=749n to=780n
meas tran t_n1s2 when v(n1_g2)=$&vh rise=1 from=749n to=780n
meas tran t_bunit2 when v(xbank.xcore.pb0)=$&vh rise=1 from=749n to=780n
let release_gap_ns = 1e9*(t_rel - max(t_n1s2, t_bunit2))

* stop when the input never reached the copiers, as after a failed operating point
if abs(in_n - 20u) > 0.2u
  echo "Error: N1 sampled $&in_n A instead of 20 uA"
end
if abs(in_p - 20u) > 0.4u
  echo "Error: P1 sampled $&in_p A instead of 20 uA"
end

* print the figures; errors are in % of Iref
let error_n_pct = 100*(out_n - in_n)/20u
let error_p_pct = 100*(out_p - in_p)/20u
let error_n_10u_pct = 100*(out_n10 - in_n10)/20u
let error_p_10u_pct = 100*(out_p10 - in_p10)/20u
let error_pct = max(abs(error_n_pct), abs(error_p_pct))
let error_10u_pct = max(abs(error_n_10u_pct), abs(error_p_10u_pct))
* scale the droop seen from 125 ns to 500 ns of hold to 500 ns
let droop_n_na = 1e9*(out_n - early_n)*500/375
let droop_p_na = 1e9*(out_p - early_p)*500/375
let droop_na = droop_n_na
if abs(droop_p_na) > abs(droop_n_na)
  let droop_na = droop_p_na
end
let s3_gap_ns = min(gap_n, gap_p)
let class3_gap_ns = min(gap3_n, gap3_p)
let compare_n_mv = 1e3*cmp_n
let compare_p_mv = 1e3*cmp_p
echo "error_pct = $&error_pct"
echo "error_n_pct = $&error_n_pct"
echo "error_p_pct = $&error_p_pct"
echo "error_10u_pct = $&error_10u_pct"
echo "error_n_10u_pct = $&error_n_10u_pct"
echo "error_p_10u_pct = $&error_p_10u_pct"
echo "droop_na = $&droop_na"
echo "droop_n_na = $&droop_n_na"
echo "droop_p_na = $&droop_p_na"
echo "s3_gap_ns = $&s3_gap_ns"
echo "class3_gap_ns = $&class3_gap_ns"
echo "release_gap_ns = $&release_gap_ns"
echo "compare_n_mv = $&compare_n_mv"
echo "compare_p_mv = $&compare_p_mv"
.endc

.end
