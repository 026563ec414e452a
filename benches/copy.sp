Lescad copy bench

.include ../spice/lescad_bank.spice
.include ../spice/lescad_input.spice
.include ../spice/lescad_quad.spice
.include ../spice/lescad_quad_drivers.spice
.include ../spice/lescad_comparator.spice
* the external copiers are plain copiers, also when the quad is extracted
.include ../spice/lescad_copier_n.spice
.include ../spice/lescad_copier_p.spice

* no KLU: with it the operating point at ss_cold fails and the run starts from a dead bank
.options method=gear

* supply through its source resistance
vsupply supply 0 {vdd}
rsupply supply vdda 1

* sensor: 20 uA for the first round, 10 uA from 1300 ns for the second,
* returned to vdda through 10 Mohm || 1 pF
isensor vdda iin pwl(0 20u 1300n 20u 1310n 10u)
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

* External P sampler on bus_b behind ammeter vm_px, where the next stage of an
* N deliverer samples. It never delivers.
vm_px px_in bus_b 0
xpxd px_s1 0 px_s3 px_s4 px_s6 px_g1 px_g1b px_g2 px_g2b px_g3 px_g3b px_g4 px_g4b px_g6 px_g6b vdda 0 lescad_drv_copier_p
xpx px_in bus_a park_px px_g1 px_g1b px_g2 px_g2b px_g3 px_g3b px_g4 px_g4b px_g6 px_g6b vbn vbp vdda 0 lescad_copier_p
xpkp park_px park_px 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the bank's park_p load

* External N sampler on bus_a behind ammeter vm_ns, where the next stage of a
* P deliverer samples. It never delivers, so its output stays on its park load.
vm_ns bus_a ns_in 0
xnsd ns_s1 0 ns_s3 ns_s4 ns_s6 ns_g1 ns_g1b ns_g2 ns_g2b ns_g3 ns_g3b ns_g4 ns_g4b ns_g6 vdda 0 lescad_drv_copier_n
xns ns_in park_ns park_ns ns_g1 ns_g1b ns_g2 ns_g2b ns_g3 ns_g3b ns_g4 ns_g4b ns_g6 vxn vbn vbp vdda 0 lescad_copier_n
xpkns park_ns park_ns vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the bank's park_n load

* External N copier on bus_a that samples iin and delivers it into P1 and P2
* on bus_b behind ammeter vam_b
vam_b bus_b nx_out 0
xnxd nx_s1 nx_s2 nx_s3 nx_s4 nx_s6 nx_g1 nx_g1b nx_g2 nx_g2b nx_g3 nx_g3b nx_g4 nx_g4b nx_g6 vdda 0 lescad_drv_copier_n
xnx bus_a nx_out park_nx nx_g1 nx_g1b nx_g2 nx_g2b nx_g3 nx_g3b nx_g4 nx_g4b nx_g6 vxn vbn vbp vdda 0 lescad_copier_n
xpkn park_nx park_nx vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the bank's park_n load

* Controls, 125 ns cycles, into the blocks' own drivers. Every sampler makes
* its coarse step in the first half of the cycle and its fine step in the
* second: S4 opens at the falling edge, S1 and S3 at the next rising edge.
* c0 to c4 preload the copiers and the external samplers, with iin so that a
* sampler takes the first delivery from about the level it takes later. Each copier
* then samples 20 uA, holds it for 500 ns through a delivery level, a compare
* at one U from the real clamp and the compare level, and delivers it into an
* external sampler; the second round does the same at 10 uA.
*   cycle  bus_a                       bus_b
*   c3     N1 samples iin              N2 delivers into P1
*   c4     xnx samples U               N1 delivers into xpx
*   c6                                 N1 compares
*   c7     N2 samples iin              N1 delivers into xpx
*   c9     xnx samples iin             N2 compares
*   c10                                xnx delivers into P1
*   c11    P1 delivers into xns        N2 delivers into xpx
*   c13    P1 compares                 xnx delivers into P2
*   c14    P1 delivers into xns
*   c16    P2 compares
*   c17    P2 delivers into xns
*   c18 to c31 as c3 to c17 at 10 uA, without the first deliveries:
*   N1 in c18, c20, c22; xnx in c20, c21, c27; P1 in c21, c23, c25;
*   N2 in c24, c26, c28; P2 in c27, c29, c31
vn1_s1 n1_s1 0 pwl(0 0 125n 0 125.2n {vdd} 250n {vdd} 250.2n 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0 2250n 0 2250.2n {vdd} 2375n {vdd} 2375.2n 0)
vn1_s2 n1_s2 0 pwl(0 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 750n 0 750.2n {vdd} 1000n {vdd} 1000.2n 0 2500n 0 2500.2n {vdd} 2625n {vdd} 2625.2n 0 2750n 0 2750.2n {vdd} 2875n {vdd} 2875.2n 0)
vn1_s3 n1_s3 0 pwl(0 0 125n 0 125.2n {vdd} 250n {vdd} 250.2n 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0 2250n 0 2250.2n {vdd} 2375n {vdd} 2375.2n 0)
vn1_s4 n1_s4 0 pwl(0 0 125n 0 125.2n {vdd} 187.5n {vdd} 187.7n 0 375n 0 375.2n {vdd} 437.5n {vdd} 437.7n 0 2250n 0 2250.2n {vdd} 2312.5n {vdd} 2312.7n 0)
vn1_s6 n1_s6 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 250n 0 250.2n {vdd} 375n {vdd} 375.2n 0 625n 0 625.2n {vdd} 750n {vdd} 750.2n 0 1000n 0 1000.2n {vdd} 2250n {vdd} 2250.2n 0 2375n 0 2375.2n {vdd} 2500n {vdd} 2500.2n 0 2625n 0 2625.2n {vdd} 2750n {vdd} 2750.2n 0 2875n 0 2875.2n {vdd} 4000n {vdd} 4000.2n 0)
vn2_s1 n2_s1 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 875n 0 875.2n {vdd} 1000n {vdd} 1000.2n 0 3000n 0 3000.2n {vdd} 3125n {vdd} 3125.2n 0)
vn2_s2 n2_s2 0 pwl(0 0 125n 0 125.2n {vdd} 500n {vdd} 500.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 1375n 0 1375.2n {vdd} 1500n {vdd} 1500.2n 0 3250n 0 3250.2n {vdd} 3375n {vdd} 3375.2n 0 3500n 0 3500.2n {vdd} 3625n {vdd} 3625.2n 0)
vn2_s3 n2_s3 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 875n 0 875.2n {vdd} 1000n {vdd} 1000.2n 0 3000n 0 3000.2n {vdd} 3125n {vdd} 3125.2n 0)
vn2_s4 n2_s4 0 pwl(0 {vdd} 62.5n {vdd} 62.7n 0 875n 0 875.2n {vdd} 937.5n {vdd} 937.7n 0 3000n 0 3000.2n {vdd} 3062.5n {vdd} 3062.7n 0)
vn2_s6 n2_s6 0 pwl(0 0 500n 0 500.2n {vdd} 875n {vdd} 875.2n 0 1000n 0 1000.2n {vdd} 1125n {vdd} 1125.2n 0 1250n 0 1250.2n {vdd} 1375n {vdd} 1375.2n 0 1500n 0 1500.2n {vdd} 3000n {vdd} 3000.2n 0 3125n 0 3125.2n {vdd} 3250n {vdd} 3250.2n 0 3375n 0 3375.2n {vdd} 3500n {vdd} 3500.2n 0 3625n 0 3625.2n {vdd} 4000n {vdd} 4000.2n 0)
vp1_s1 p1_s1 0 pwl(0 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0 1250n 0 1250.2n {vdd} 1375n {vdd} 1375.2n 0 2625n 0 2625.2n {vdd} 2750n {vdd} 2750.2n 0)
vp1_s2 p1_s2 0 pwl(0 0 1375n 0 1375.2n {vdd} 1500n {vdd} 1500.2n 0 1625n 0 1625.2n {vdd} 1875n {vdd} 1875.2n 0 2875n 0 2875.2n {vdd} 3000n {vdd} 3000.2n 0 3125n 0 3125.2n {vdd} 3250n {vdd} 3250.2n 0)
vp1_s3 p1_s3 0 pwl(0 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0 1250n 0 1250.2n {vdd} 1375n {vdd} 1375.2n 0 2625n 0 2625.2n {vdd} 2750n {vdd} 2750.2n 0)
vp1_s4 p1_s4 0 pwl(0 0 375n 0 375.2n {vdd} 437.5n {vdd} 437.7n 0 1250n 0 1250.2n {vdd} 1312.5n {vdd} 1312.7n 0 2625n 0 2625.2n {vdd} 2687.5n {vdd} 2687.7n 0)
vp1_s6 p1_s6 0 pwl(0 {vdd} 375n {vdd} 375.2n 0 500n 0 500.2n {vdd} 1250n {vdd} 1250.2n 0 1500n 0 1500.2n {vdd} 1625n {vdd} 1625.2n 0 1875n 0 1875.2n {vdd} 2625n {vdd} 2625.2n 0 2750n 0 2750.2n {vdd} 2875n {vdd} 2875.2n 0 3000n 0 3000.2n {vdd} 3125n {vdd} 3125.2n 0 3250n 0 3250.2n {vdd} 4000n {vdd} 4000.2n 0)
vp2_s1 p2_s1 0 pwl(0 0 250n 0 250.2n {vdd} 375n {vdd} 375.2n 0 1625n 0 1625.2n {vdd} 1750n {vdd} 1750.2n 0 3375n 0 3375.2n {vdd} 3500n {vdd} 3500.2n 0)
vp2_s2 p2_s2 0 pwl(0 0 2000n 0 2000.2n {vdd} 2250n {vdd} 2250.2n 0 3625n 0 3625.2n {vdd} 3750n {vdd} 3750.2n 0 3875n 0 3875.2n {vdd} 4000n {vdd} 4000.2n 0)
vp2_s3 p2_s3 0 pwl(0 0 250n 0 250.2n {vdd} 375n {vdd} 375.2n 0 1625n 0 1625.2n {vdd} 1750n {vdd} 1750.2n 0 3375n 0 3375.2n {vdd} 3500n {vdd} 3500.2n 0)
vp2_s4 p2_s4 0 pwl(0 0 250n 0 250.2n {vdd} 312.5n {vdd} 312.7n 0 1625n 0 1625.2n {vdd} 1687.5n {vdd} 1687.7n 0 3375n 0 3375.2n {vdd} 3437.5n {vdd} 3437.7n 0)
vp2_s6 p2_s6 0 pwl(0 {vdd} 250n {vdd} 250.2n 0 375n 0 375.2n {vdd} 1625n {vdd} 1625.2n 0 1750n 0 1750.2n {vdd} 2000n {vdd} 2000.2n 0 2250n 0 2250.2n {vdd} 3375n {vdd} 3375.2n 0 3500n 0 3500.2n {vdd} 3625n {vdd} 3625.2n 0 3750n 0 3750.2n {vdd} 3875n {vdd} 3875.2n 0)
vnx_s1 nx_s1 0 pwl(0 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 2500n 0 2500.2n {vdd} 2625n {vdd} 2625.2n 0)
vnx_s2 nx_s2 0 pwl(0 0 1250n 0 1250.2n {vdd} 1375n {vdd} 1375.2n 0 1625n 0 1625.2n {vdd} 1750n {vdd} 1750.2n 0 2625n 0 2625.2n {vdd} 2750n {vdd} 2750.2n 0 3375n 0 3375.2n {vdd} 3500n {vdd} 3500.2n 0)
vnx_s3 nx_s3 0 pwl(0 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 2500n 0 2500.2n {vdd} 2625n {vdd} 2625.2n 0)
vnx_s4 nx_s4 0 pwl(0 0 500n 0 500.2n {vdd} 562.5n {vdd} 562.7n 0 1125n 0 1125.2n {vdd} 1187.5n {vdd} 1187.7n 0 2500n 0 2500.2n {vdd} 2562.5n {vdd} 2562.7n 0)
vnx_s6 nx_s6 0 pwl(0 {vdd} 500n {vdd} 500.2n 0 625n 0 625.2n {vdd} 1125n {vdd} 1125.2n 0 1375n 0 1375.2n {vdd} 1625n {vdd} 1625.2n 0 1750n 0 1750.2n {vdd} 2500n {vdd} 2500.2n 0 2750n 0 2750.2n {vdd} 3375n {vdd} 3375.2n 0 3500n 0 3500.2n {vdd} 4000n {vdd} 4000.2n 0)
vpx_s1 px_s1 0 pwl(0 0 125n 0 125.2n {vdd} 250n {vdd} 250.2n 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 875n 0 875.2n {vdd} 1000n {vdd} 1000.2n 0 1375n 0 1375.2n {vdd} 1500n {vdd} 1500.2n 0 2750n 0 2750.2n {vdd} 2875n {vdd} 2875.2n 0 3500n 0 3500.2n {vdd} 3625n {vdd} 3625.2n 0)
vpx_s3 px_s3 0 pwl(0 0 125n 0 125.2n {vdd} 250n {vdd} 250.2n 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 875n 0 875.2n {vdd} 1000n {vdd} 1000.2n 0 1375n 0 1375.2n {vdd} 1500n {vdd} 1500.2n 0 2750n 0 2750.2n {vdd} 2875n {vdd} 2875.2n 0 3500n 0 3500.2n {vdd} 3625n {vdd} 3625.2n 0)
vpx_s4 px_s4 0 pwl(0 0 125n 0 125.2n {vdd} 187.5n {vdd} 187.7n 0 500n 0 500.2n {vdd} 562.5n {vdd} 562.7n 0 875n 0 875.2n {vdd} 937.5n {vdd} 937.7n 0 1375n 0 1375.2n {vdd} 1437.5n {vdd} 1437.7n 0 2750n 0 2750.2n {vdd} 2812.5n {vdd} 2812.7n 0 3500n 0 3500.2n {vdd} 3562.5n {vdd} 3562.7n 0)
vpx_s6 px_s6 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 250n 0 250.2n {vdd} 500n {vdd} 500.2n 0 625n 0 625.2n {vdd} 875n {vdd} 875.2n 0 1000n 0 1000.2n {vdd} 1375n {vdd} 1375.2n 0 1500n 0 1500.2n {vdd} 2750n {vdd} 2750.2n 0 2875n 0 2875.2n {vdd} 3500n {vdd} 3500.2n 0 3625n 0 3625.2n {vdd} 4000n {vdd} 4000.2n 0)
vns_s1 ns_s1 0 pwl(0 0 250n 0 250.2n {vdd} 375n {vdd} 375.2n 0 1375n 0 1375.2n {vdd} 1500n {vdd} 1500.2n 0 1750n 0 1750.2n {vdd} 1875n {vdd} 1875.2n 0 2125n 0 2125.2n {vdd} 2250n {vdd} 2250.2n 0 3125n 0 3125.2n {vdd} 3250n {vdd} 3250.2n 0 3875n 0 3875.2n {vdd} 4000n {vdd} 4000.2n 0)
vns_s3 ns_s3 0 pwl(0 0 250n 0 250.2n {vdd} 375n {vdd} 375.2n 0 1375n 0 1375.2n {vdd} 1500n {vdd} 1500.2n 0 1750n 0 1750.2n {vdd} 1875n {vdd} 1875.2n 0 2125n 0 2125.2n {vdd} 2250n {vdd} 2250.2n 0 3125n 0 3125.2n {vdd} 3250n {vdd} 3250.2n 0 3875n 0 3875.2n {vdd} 4000n {vdd} 4000.2n 0)
vns_s4 ns_s4 0 pwl(0 0 250n 0 250.2n {vdd} 312.5n {vdd} 312.7n 0 1375n 0 1375.2n {vdd} 1437.5n {vdd} 1437.7n 0 1750n 0 1750.2n {vdd} 1812.5n {vdd} 1812.7n 0 2125n 0 2125.2n {vdd} 2187.5n {vdd} 2187.7n 0 3125n 0 3125.2n {vdd} 3187.5n {vdd} 3187.7n 0 3875n 0 3875.2n {vdd} 3937.5n {vdd} 3937.7n 0)
vns_s6 ns_s6 0 pwl(0 {vdd} 250n {vdd} 250.2n 0 375n 0 375.2n {vdd} 1375n {vdd} 1375.2n 0 1500n 0 1500.2n {vdd} 1750n {vdd} 1750.2n 0 1875n 0 1875.2n {vdd} 2125n {vdd} 2125.2n 0 2250n 0 2250.2n {vdd} 3125n {vdd} 3125.2n 0 3250n 0 3250.2n {vdd} 3875n {vdd} 3875.2n 0)

* steering; the input reaches bus_a in c0 to c3, c7, c9, c18, c20 and c24
vin_a in_a 0 pwl(0 {vdd} 500n {vdd} 500.2n 0 875n 0 875.2n {vdd} 1000n {vdd} 1000.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 2250n 0 2250.2n {vdd} 2375n {vdd} 2375.2n 0 2500n 0 2500.2n {vdd} 2625n {vdd} 2625.2n 0 3000n 0 3000.2n {vdd} 3125n {vdd} 3125.2n 0)
* source unit 0 gives U on bus_a to xnx's preload; in the first round, where
* 20 uA is held, the compares take one unit more
vsrc0_a src0_a 0 pwl(0 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0)
vsrc0_b src0_b 0 pwl(0 0 750n 0 750.2n {vdd} 875n {vdd} 875.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0)
vsnk0_a snk0_a 0 pwl(0 0 1625n 0 1625.2n {vdd} 1750n {vdd} 1750.2n 0 2000n 0 2000.2n {vdd} 2125n {vdd} 2125.2n 0)

* comparator: select and reset in the idle half cycle before each compare, latch in its second half
vsel_b cmp_sel_b 0 pwl(0 0 687.5n 0 687.7n {vdd} 875n {vdd} 875.2n 0 1062.5n 0 1062.7n {vdd} 1250n {vdd} 1250.2n 0 2437.5n 0 2437.7n {vdd} 2625n {vdd} 2625.2n 0 3187.5n 0 3187.7n {vdd} 3375n {vdd} 3375.2n 0)
vsel_a cmp_sel_a 0 pwl(0 0 1562.5n 0 1562.7n {vdd} 1750n {vdd} 1750.2n 0 1937.5n 0 1937.7n {vdd} 2125n {vdd} 2125.2n 0 2812.5n 0 2812.7n {vdd} 3000n {vdd} 3000.2n 0 3562.5n 0 3562.7n {vdd} 3750n {vdd} 3750.2n 0)
vrst cmp_rst 0 pwl(0 0 687.5n 0 687.7n {vdd} 750n {vdd} 750.2n 0 1062.5n 0 1062.7n {vdd} 1125n {vdd} 1125.2n 0 1562.5n 0 1562.7n {vdd} 1625n {vdd} 1625.2n 0 1937.5n 0 1937.7n {vdd} 2000n {vdd} 2000.2n 0 2437.5n 0 2437.7n {vdd} 2500n {vdd} 2500.2n 0 2812.5n 0 2812.7n {vdd} 2875n {vdd} 2875.2n 0 3187.5n 0 3187.7n {vdd} 3250n {vdd} 3250.2n 0 3562.5n 0 3562.7n {vdd} 3625n {vdd} 3625.2n 0)
vlat cmp_lat 0 pwl(0 0 812.5n 0 812.7n {vdd} 875n {vdd} 875.2n 0 1187.5n 0 1187.7n {vdd} 1250n {vdd} 1250.2n 0 1687.5n 0 1687.7n {vdd} 1750n {vdd} 1750.2n 0 2062.5n 0 2062.7n {vdd} 2125n {vdd} 2125.2n 0 2562.5n 0 2562.7n {vdd} 2625n {vdd} 2625.2n 0 2937.5n 0 2937.7n {vdd} 3000n {vdd} 3000.2n 0 3312.5n 0 3312.7n {vdd} 3375n {vdd} 3375.2n 0 3687.5n 0 3687.7n {vdd} 3750n {vdd} 3750.2n 0)

.control
set num_threads=1
option reltol=1e-4
save i(vam_a) i(vam_b) i(vm_px) i(vm_ns) v(bus_a) v(bus_b) v(vrst_a) v(vrst_b) v(vdda)
+ v(n1_g3) v(n1_g1b) v(nx_g1) v(xinput.x1.on) v(xbank.xcore.pa0)
+ v(p1_g3) v(p1_g1b) v(n2_g2) v(px_g1) v(nx_g2) v(xbank.xcore.pb0)
+ v(xcomp.rst_in) v(n1_g2)
tran 0.5n 4000n 0 2n
let vh = v(vdda)[0]/2

* measure what each copier sampled and delivered in both rounds
meas tran in_n1 avg i(vam_a) from=493n to=499.5n
meas tran early_n1 avg i(vm_px) from=618n to=624.5n
meas tran out_n1 avg i(vm_px) from=993n to=999.5n
meas tran in_n2 avg i(vam_a) from=993n to=999.5n
meas tran out_n2 avg i(vm_px) from=1493n to=1499.5n
meas tran in_p1 avg i(vam_b) from=1368n to=1374.5n
meas tran early_p1 avg i(vm_ns) from=1493n to=1499.5n
meas tran out_p1 avg i(vm_ns) from=1868n to=1874.5n
meas tran in_p2 avg i(vam_b) from=1743n to=1749.5n
meas tran out_p2 avg i(vm_ns) from=2243n to=2249.5n
meas tran in_n1_10 avg i(vam_a) from=2368n to=2374.5n
meas tran out_n1_10 avg i(vm_px) from=2868n to=2874.5n
meas tran in_p1_10 avg i(vam_b) from=2743n to=2749.5n
meas tran out_p1_10 avg i(vm_ns) from=3243n to=3249.5n
meas tran in_n2_10 avg i(vam_a) from=3118n to=3124.5n
meas tran out_n2_10 avg i(vm_px) from=3618n to=3624.5n
meas tran in_p2_10 avg i(vam_b) from=3493n to=3499.5n
meas tran out_p2_10 avg i(vm_ns) from=3993n to=3999.5n

* bus levels in the first compares of N1 and P1, against the reset levels
let dev_b = v(bus_b) - v(vrst_b)
let dev_a = v(bus_a) - v(vrst_a)
meas tran cmp_n avg dev_b from=800n to=812n
meas tran cmp_p avg dev_a from=1675n to=1687n

* time the switch edges on bus_a at the end of N1 sampling
meas tran t_s3n when v(n1_g3)=$&vh fall=1 from=499n to=505n
meas tran t_n1s1 when v(n1_g1b)=$&vh rise=1 from=499n to=515n
meas tran t_nxs1 when v(nx_g1)=$&vh rise=1 from=499n to=515n
meas tran t_ain when v(xinput.x1.on)=$&vh fall=1 from=499n to=515n
meas tran t_aunit when v(xbank.xcore.pa0)=$&vh rise=1 from=499n to=515n
let gap_n = 1e9*(t_n1s1 - t_s3n)
let next_n = min(t_nxs1, min(t_ain, t_aunit))
let gap3_n = 1e9*(next_n - t_n1s1)

* time the switch edges on bus_b at the end of P1 sampling
meas tran t_s3p when v(p1_g3)=$&vh fall=1 from=1374n to=1380n
meas tran t_p1s1 when v(p1_g1b)=$&vh rise=1 from=1374n to=1390n
meas tran t_n2s2 when v(n2_g2)=$&vh rise=1 from=1374n to=1390n
meas tran t_pxs1 when v(px_g1)=$&vh rise=1 from=1374n to=1390n
meas tran t_bout when v(nx_g2)=$&vh fall=1 from=1374n to=1390n
let gap_p = 1e9*(t_p1s1 - t_s3p)
let next_p = min(t_n2s2, min(t_pxs1, t_bout))
let gap3_p = 1e9*(next_p - t_p1s1)

* time the comparator's reset release against the class-3 closings on bus_b before the first compare
meas tran t_rel when v(xcomp.rst_in)=$&vh fall=1 from=749n to=780n
meas tran t_n1s2 when v(n1_g2)=$&vh rise=1 from=749n to=780n
meas tran t_bunit2 when v(xbank.xcore.pb0)=$&vh rise=1 from=749n to=780n
let release_gap_ns = 1e9*(t_rel - max(t_n1s2, t_bunit2))

* stop when the input never reached the copiers, as after a failed operating point
if abs(in_n1 - 20u) > 0.2u
  echo "Error: N1 sampled $&in_n1 A instead of 20 uA"
end
if abs(in_n2 - 20u) > 0.2u
  echo "Error: N2 sampled $&in_n2 A instead of 20 uA"
end
if abs(in_p1 - 20u) > 0.4u
  echo "Error: P1 sampled $&in_p1 A instead of 20 uA"
end
if abs(in_p2 - 20u) > 0.4u
  echo "Error: P2 sampled $&in_p2 A instead of 20 uA"
end

* print the figures; errors are in % of Iref
let error_n1_pct = 100*(out_n1 - in_n1)/20u
let error_n2_pct = 100*(out_n2 - in_n2)/20u
let error_p1_pct = 100*(out_p1 - in_p1)/20u
let error_p2_pct = 100*(out_p2 - in_p2)/20u
let error_n1_10u_pct = 100*(out_n1_10 - in_n1_10)/20u
let error_n2_10u_pct = 100*(out_n2_10 - in_n2_10)/20u
let error_p1_10u_pct = 100*(out_p1_10 - in_p1_10)/20u
let error_p2_10u_pct = 100*(out_p2_10 - in_p2_10)/20u
let error_pct = max(max(abs(error_n1_pct), abs(error_n2_pct)), max(abs(error_p1_pct), abs(error_p2_pct)))
let error_10u_pct = max(max(abs(error_n1_10u_pct), abs(error_n2_10u_pct)), max(abs(error_p1_10u_pct), abs(error_p2_10u_pct)))
* scale the droop seen from 125 ns to 500 ns of hold to 500 ns
let droop_n_na = 1e9*(out_n1 - early_n1)*500/375
let droop_p_na = 1e9*(out_p1 - early_p1)*500/375
let droop_na = droop_n_na
if abs(droop_p_na) > abs(droop_n_na)
  let droop_na = droop_p_na
end
let s3_gap_ns = min(gap_n, gap_p)
let class3_gap_ns = min(gap3_n, gap3_p)
let compare_n_mv = 1e3*cmp_n
let compare_p_mv = 1e3*cmp_p
echo "error_pct = $&error_pct"
echo "error_n1_pct = $&error_n1_pct"
echo "error_n2_pct = $&error_n2_pct"
echo "error_p1_pct = $&error_p1_pct"
echo "error_p2_pct = $&error_p2_pct"
echo "error_10u_pct = $&error_10u_pct"
echo "error_n1_10u_pct = $&error_n1_10u_pct"
echo "error_n2_10u_pct = $&error_n2_10u_pct"
echo "error_p1_10u_pct = $&error_p1_10u_pct"
echo "error_p2_10u_pct = $&error_p2_10u_pct"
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
