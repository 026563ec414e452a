Lescad copy bench

.include ../spice/lescad_quad.spice
.include ../spice/lescad_quad_drivers.spice

.param iin=20u
.param iunit=10u
.options method=gear

* supplies
vdd vdda 0 {vdd}

* bias stand-ins for the bank
ibn vdda vbn 2u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 2u
xbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ifn vdda vfn 2u
xfn vfn vfn 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
ifp vfp 0 2u
xfp vfp vfp vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
vxn vxn0 0 0.3
rxn vxn0 vxn 10k

* park loads
xpkn park_n park_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpkp park_p park_p 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpknx park_nx park_nx vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpkpx park_px park_px 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* reset levels from memory replicas at 15 uA
irst_a vdda vrst_a 15u
xra1 vrst_a vrst_a 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xra2 vrst_a vrst_a 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
irst_b vrst_b 0 15u
xrb1 vrst_b vrst_b vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrb2 vrst_b vrst_b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* rest of the bus loads: input stage, units, comparator mux and wire
cb_a bus_a 0 150f
cb_b bus_b 0 150f

* quad and its drivers
xqd n1_s1 n1_s2 n1_s3 n1_s4 n1_s5 n1_s6 n2_s1 n2_s2 n2_s3 n2_s4 n2_s5 n2_s6 p1_s1 p1_s2 p1_s3 p1_s4
+ p1_s5 p1_s6 p2_s1 p2_s2 p2_s3 p2_s4 p2_s5 p2_s6 n1_g1 n1_g1b n1_g2 n1_g2b n1_g3 n1_g3b n1_g4
+ n1_g4b n1_g5 n1_g6 n2_g1 n2_g1b n2_g2 n2_g2b n2_g3 n2_g3b n2_g4 n2_g4b n2_g5 n2_g6 p1_g1 p1_g1b
+ p1_g2 p1_g2b p1_g3 p1_g3b p1_g4 p1_g4b p1_g5 p1_g6 p1_g6b p2_g1 p2_g1b p2_g2 p2_g2b p2_g3 p2_g3b
+ p2_g4 p2_g4b p2_g5 p2_g6 p2_g6b vdda 0 lescad_quad_drivers
xq bus_a bus_b park_n park_p n1_g1 n1_g1b n1_g2 n1_g2b n1_g3 n1_g3b n1_g4 n1_g4b n1_g5 n1_g6 n2_g1
+ n2_g1b n2_g2 n2_g2b n2_g3 n2_g3b n2_g4 n2_g4b n2_g5 n2_g6 p1_g1 p1_g1b p1_g2 p1_g2b p1_g3 p1_g3b
+ p1_g4 p1_g4b p1_g5 p1_g6 p1_g6b p2_g1 p2_g1b p2_g2 p2_g2b p2_g3 p2_g3b p2_g4 p2_g4b p2_g5 p2_g6
+ p2_g6b vfn vfp vxn vbn vbp vdda 0 lescad_quad

* external samplers, each reached through an ammeter; in a measured cycle
* they stay in their coarse step, which settles the bus fully
vm_px px_in bus_b 0
xpxd px_s1 0 px_s3 px_s4 px_s5 px_s6 px_g1 px_g1b px_g2 px_g2b px_g3 px_g3b px_g4 px_g4b px_g5 px_g6 px_g6b vdda 0 lescad_drv_copier_p
xpx px_in dump_a park_px px_g1 px_g1b px_g2 px_g2b px_g3 px_g3b px_g4 px_g4b px_g5 px_g6 px_g6b vfp vbn vbp vdda 0 lescad_copier_p
vm_nx bus_a nx_in 0
xnxd nx_s1 0 nx_s3 nx_s4 nx_s5 nx_s6 nx_g1 nx_g1b nx_g2 nx_g2b nx_g3 nx_g3b nx_g4 nx_g4b nx_g5 nx_g6 vdda 0 lescad_drv_copier_n
xnx nx_in dump_b park_nx nx_g1 nx_g1b nx_g2 nx_g2b nx_g3 nx_g3b nx_g4 nx_g4b nx_g5 nx_g6 vfn vxn vbn vbp vdda 0 lescad_copier_n

* dumps at the reset levels
edump_a dump_a 0 vrst_a 0 1
edump_b dump_b 0 vrst_b 0 1

* unit and input stand-ins: ideal sources steered through bus drivers
.subckt bench_steer u bus dump ctl vdda vssa w=2
xd ctl on off vdda vssa lescad_drv_bus
xbn u on bus vssa sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xbp u off bus vdda sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xdn u off dump vssa sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xdp u on dump vdda sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends bench_steer

* preload source for bus_a, sink for bus_b
ia_pre vdda ua_pre {iunit}
xsa_pre ua_pre bus_a dump_a a_pre vdda 0 bench_steer
ib_pre ub_pre 0 {iunit}
xsb_pre ub_pre bus_b dump_b b_pre vdda 0 bench_steer

* N1 input: iin into bus_a through ammeter vam_a
ia_in vdda ua_in {iin}
ra_in ua_in 0 1g
xsa_in ua_in ba_in dump_a a_in vdda 0 bench_steer
vam_a ba_in bus_a 0

* sink unit on bus_a
ia_unit ua_unit 0 {iunit}
xsa_unit ua_unit bus_a dump_a a_unit vdda 0 bench_steer

* P1 input: iin out of bus_b through ammeter vam_b
ib_in ub_in 0 {iin}
rb_in ub_in 0 1g
xsb_in ub_in bb_in dump_b b_in vdda 0 bench_steer
vam_b bus_b bb_in 0

* source unit on bus_b
ib_unit vdda ub_unit {iin}
xsb_unit ub_unit bus_b dump_b b_unit vdda 0 bench_steer

* comparator stand-ins: reset level +-0.1 V through 100 ohm; the wide switch
* keeps bus_a near 0.7 V at ss_cold, where a narrow one has little overdrive
ecl_a cla0 0 vrst_a 0 1
vcl_a cla1 cla0 pwl(0 0.1 1375n 0.1 1375.2n -0.1)
rcl_a cla1 cla 100
xscl_a cla bus_a dump_a sel_a vdda 0 bench_steer w=10
ecl_b clb0 0 vrst_b 0 1
vcl_b clb1 clb0 pwl(0 0.1 750n 0.1 750.2n -0.1)
rcl_b clb1 clb 100
xscl_b clb bus_b dump_b sel_b vdda 0 bench_steer w=10

* quad controls, 125 ns cycles with the coarse step in the first half.
* c0 to c2 preload every copier. c3: N1 samples iin. c4: N2 samples P1 + P2 - 1U
* while N1 delivers. c5, c6: N1 and N2 deliver into the comparator stand-in at
* vrst_b + 0.1 V, then - 0.1 V. c7: N1 delivers into xpx. c8 to c12: the same
* for P1 on bus_b.
vn1_s1 n1_s1 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0)
vn1_s2 n1_s2 0 pwl(0 0 500n 0 500.2n {vdd} 1000n {vdd} 1000.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0)
vn1_s3 n1_s3 0 pwl(0 0 62.5n 0 62.7n {vdd} 125n {vdd} 125.2n 0 437.5n 0 437.7n {vdd} 500n {vdd} 500.2n 0)
vn1_s4 n1_s4 0 pwl(0 {vdd} 62.5n {vdd} 62.7n 0 375n 0 375.2n {vdd} 437.5n {vdd} 437.7n 0)
vn1_s5 n1_s5 0 pwl(0 {vdd} 62.5n {vdd} 62.7n 0 375n 0 375.2n {vdd} 437.5n {vdd} 437.7n 0)
vn1_s6 n1_s6 0 pwl(0 0 125n 0 125.2n {vdd} 375n {vdd} 375.2n 0 1000n 0 1000.2n {vdd} 1125n {vdd} 1125.2n 0 1250n 0 1250.2n {vdd} 1625n {vdd} 1625.2n 0)
vn2_s1 n2_s1 0 pwl(0 0 125n 0 125.2n {vdd} 250n {vdd} 250.2n 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0)
vn2_s2 n2_s2 0 pwl(0 0 625n 0 625.2n {vdd} 875n {vdd} 875.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0)
vn2_s3 n2_s3 0 pwl(0 0 187.5n 0 187.7n {vdd} 250n {vdd} 250.2n 0 562.5n 0 562.7n {vdd} 625n {vdd} 625.2n 0)
vn2_s4 n2_s4 0 pwl(0 0 125n 0 125.2n {vdd} 187.5n {vdd} 187.7n 0 500n 0 500.2n {vdd} 562.5n {vdd} 562.7n 0)
vn2_s5 n2_s5 0 pwl(0 0 125n 0 125.2n {vdd} 187.5n {vdd} 187.7n 0 500n 0 500.2n {vdd} 562.5n {vdd} 562.7n 0)
vn2_s6 n2_s6 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 250n 0 250.2n {vdd} 500n {vdd} 500.2n 0 875n 0 875.2n {vdd} 1125n {vdd} 1125.2n 0 1250n 0 1250.2n {vdd} 1625n {vdd} 1625.2n 0)
vp1_s1 p1_s1 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 1000n 0 1000.2n {vdd} 1125n {vdd} 1125.2n 0)
vp1_s2 p1_s2 0 pwl(0 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 1125n 0 1125.2n {vdd} 1625n {vdd} 1625.2n 0)
vp1_s3 p1_s3 0 pwl(0 0 62.5n 0 62.7n {vdd} 125n {vdd} 125.2n 0 1062.5n 0 1062.7n {vdd} 1125n {vdd} 1125.2n 0)
vp1_s4 p1_s4 0 pwl(0 {vdd} 62.5n {vdd} 62.7n 0 1000n 0 1000.2n {vdd} 1062.5n {vdd} 1062.7n 0)
vp1_s5 p1_s5 0 pwl(0 {vdd} 62.5n {vdd} 62.7n 0 1000n 0 1000.2n {vdd} 1062.5n {vdd} 1062.7n 0)
vp1_s6 p1_s6 0 pwl(0 0 125n 0 125.2n {vdd} 500n {vdd} 500.2n 0 625n 0 625.2n {vdd} 1000n {vdd} 1000.2n 0)
vp2_s1 p2_s1 0 pwl(0 0 125n 0 125.2n {vdd} 250n {vdd} 250.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0)
vp2_s2 p2_s2 0 pwl(0 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 1250n 0 1250.2n {vdd} 1500n {vdd} 1500.2n 0)
vp2_s3 p2_s3 0 pwl(0 0 187.5n 0 187.7n {vdd} 250n {vdd} 250.2n 0 1187.5n 0 1187.7n {vdd} 1250n {vdd} 1250.2n 0)
vp2_s4 p2_s4 0 pwl(0 0 125n 0 125.2n {vdd} 187.5n {vdd} 187.7n 0 1125n 0 1125.2n {vdd} 1187.5n {vdd} 1187.7n 0)
vp2_s5 p2_s5 0 pwl(0 0 125n 0 125.2n {vdd} 187.5n {vdd} 187.7n 0 1125n 0 1125.2n {vdd} 1187.5n {vdd} 1187.7n 0)
vp2_s6 p2_s6 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 250n 0 250.2n {vdd} 500n {vdd} 500.2n 0 625n 0 625.2n {vdd} 1125n {vdd} 1125.2n 0 1500n 0 1500.2n {vdd} 1625n {vdd} 1625.2n 0)

* external sampler controls
vnx_s1 nx_s1 0 pwl(0 0 250n 0 250.2n {vdd} 375n {vdd} 375.2n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 1500n 0 1500.2n {vdd} 1625n {vdd} 1625.2n 0)
vnx_s3 nx_s3 0 pwl(0 0 312.5n 0 312.7n {vdd} 375n {vdd} 375.2n 0)
vnx_s4 nx_s4 0 pwl(0 0 250n 0 250.2n {vdd} 312.5n {vdd} 312.7n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 1500n 0 1500.2n {vdd} 1625n {vdd} 1625.2n 0)
vnx_s5 nx_s5 0 pwl(0 0 250n 0 250.2n {vdd} 312.5n {vdd} 312.7n 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0 1500n 0 1500.2n {vdd} 1625n {vdd} 1625.2n 0)
vnx_s6 nx_s6 0 pwl(0 {vdd} 250n {vdd} 250.2n 0 375n 0 375.2n {vdd} 1125n {vdd} 1125.2n 0 1250n 0 1250.2n {vdd} 1500n {vdd} 1500.2n 0)
vpx_s1 px_s1 0 pwl(0 0 250n 0 250.2n {vdd} 375n {vdd} 375.2n 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 875n 0 875.2n {vdd} 1000n {vdd} 1000.2n 0)
vpx_s3 px_s3 0 pwl(0 0 312.5n 0 312.7n {vdd} 375n {vdd} 375.2n 0)
vpx_s4 px_s4 0 pwl(0 0 250n 0 250.2n {vdd} 312.5n {vdd} 312.7n 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 875n 0 875.2n {vdd} 1000n {vdd} 1000.2n 0)
vpx_s5 px_s5 0 pwl(0 0 250n 0 250.2n {vdd} 312.5n {vdd} 312.7n 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 875n 0 875.2n {vdd} 1000n {vdd} 1000.2n 0)
vpx_s6 px_s6 0 pwl(0 {vdd} 250n {vdd} 250.2n 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0 625n 0 625.2n {vdd} 875n {vdd} 875.2n 0 1000n 0 1000.2n {vdd} 1625n {vdd} 1625.2n 0)

* steering and comparator select
va_pre a_pre 0 pwl(0 {vdd} 375n {vdd} 375.2n 0)
va_in a_in 0 pwl(0 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0)
va_unit a_unit 0 pwl(0 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0)
vb_pre b_pre 0 pwl(0 {vdd} 375n {vdd} 375.2n 0)
vb_in b_in 0 pwl(0 0 1000n 0 1000.2n {vdd} 1125n {vdd} 1125.2n 0)
vb_unit b_unit 0 pwl(0 0 1125n 0 1125.2n {vdd} 1250n {vdd} 1250.2n 0)
vsel_b sel_b 0 pwl(0 0 625n 0 625.2n {vdd} 875n {vdd} 875.2n 0)
vsel_a sel_a 0 pwl(0 0 1250n 0 1250.2n {vdd} 1500n {vdd} 1500.2n 0)

.control
set num_threads=1
option reltol=1e-4
save all @m.xq.xn1.xmf.msky130_fd_pr__nfet_01v8_lvt[id] @m.xq.xp1.xmf.msky130_fd_pr__pfet_01v8[id]
echo "run at iin = 20 uA"
let pass = 0
while pass < 2
  if pass = 1
    echo "run again at iin = 10 uA"
    alterparam iin=10u
    reset
    option reltol=1e-4
  end
  tran 0.5n 1625n
  if pass = 0
    set plot20 = $curplot
  else
    set plot10 = $curplot
  end
  let vh = v(vdda)[0]/2

  * measure the sampled and delivered currents
  meas tran in_n avg i(vam_a) from=493n to=499.5n
  meas tran early_n avg i(vm_px) from=618n to=624.5n
  meas tran out_n avg i(vm_px) from=993n to=999.5n
  meas tran in_p avg i(vam_b) from=1118n to=1124.5n
  meas tran early_p avg i(vm_nx) from=1243n to=1249.5n
  meas tran out_p avg i(vm_nx) from=1618n to=1624.5n
  let err_n = 100*(out_n - in_n)/20u
  let err_p = 100*(out_p - in_p)/20u

  if pass = 0
    * read I_f0 at the end of the coarse step
    let ifn = abs(@m.xq.xn1.xmf.msky130_fd_pr__nfet_01v8_lvt[id])
    let ifp = abs(@m.xq.xp1.xmf.msky130_fd_pr__pfet_01v8[id])
    meas tran if0_n find ifn at=437n
    meas tran if0_p find ifp at=1062n
    * scale the droop seen from 125 ns to 500 ns of hold to 500 ns
    let droop_n = 1e9*(out_n - early_n)*500/375
    let droop_p = 1e9*(out_p - early_p)*500/375

    * time the switch edges on bus_a at the end of N1 sampling
    meas tran t_s3n when v(n1_g3)=$&vh fall=1 from=499n to=505n
    meas tran t_n1s1 when v(n1_g1b)=$&vh rise=1 from=499n to=515n
    meas tran t_n2s1 when v(n2_g1)=$&vh rise=1 from=499n to=515n
    meas tran t_p1s2 when v(p1_g2)=$&vh rise=1 from=499n to=515n
    meas tran t_p2s2 when v(p2_g2)=$&vh rise=1 from=499n to=515n
    meas tran t_ain when v(xsa_in.on)=$&vh fall=1 from=499n to=515n
    meas tran t_aunit when v(xsa_unit.on)=$&vh rise=1 from=499n to=515n
    let gap_n = 1e9*(t_n1s1 - t_s3n)
    let next_n = t_n2s1
    if t_p1s2 < next_n
      let next_n = t_p1s2
    end
    if t_p2s2 < next_n
      let next_n = t_p2s2
    end
    if t_ain < next_n
      let next_n = t_ain
    end
    if t_aunit < next_n
      let next_n = t_aunit
    end
    let gap3_n = 1e9*(next_n - t_n1s1)

    * time the switch edges on bus_b at the end of P1 sampling
    meas tran t_s3p when v(p1_g3)=$&vh fall=1 from=1124n to=1130n
    meas tran t_p1s1 when v(p1_g1b)=$&vh rise=1 from=1124n to=1140n
    meas tran t_p2s1 when v(p2_g1)=$&vh rise=1 from=1124n to=1140n
    meas tran t_n1s2 when v(n1_g2)=$&vh rise=1 from=1124n to=1140n
    meas tran t_n2s2 when v(n2_g2)=$&vh rise=1 from=1124n to=1140n
    meas tran t_bin when v(xsb_in.on)=$&vh fall=1 from=1124n to=1140n
    meas tran t_bunit when v(xsb_unit.on)=$&vh rise=1 from=1124n to=1140n
    let gap_p = 1e9*(t_p1s1 - t_s3p)
    let next_p = t_p2s1
    if t_n1s2 < next_p
      let next_p = t_n1s2
    end
    if t_n2s2 < next_p
      let next_p = t_n2s2
    end
    if t_bin < next_p
      let next_p = t_bin
    end
    if t_bunit < next_p
      let next_p = t_bunit
    end
    let gap3_p = 1e9*(next_p - t_p1s1)
  end
  let pass = pass + 1
end

* print the figures
let error_n_pct = {$plot20}.err_n
let error_p_pct = {$plot20}.err_p
let error_n_10u_pct = {$plot10}.err_n
let error_p_10u_pct = {$plot10}.err_p
let error_pct = max(abs(error_n_pct), abs(error_p_pct))
let error_10u_pct = max(abs(error_n_10u_pct), abs(error_p_10u_pct))
let if0_n_ua = 1e6*{$plot20}.if0_n
let if0_p_ua = 1e6*{$plot20}.if0_p
let if0_ua = max(if0_n_ua, if0_p_ua)
let droop_n_na = {$plot20}.droop_n
let droop_p_na = {$plot20}.droop_p
let droop_na = droop_n_na
if abs(droop_p_na) > abs(droop_n_na)
  let droop_na = droop_p_na
end
let s3_gap_ns = {$plot20}.gap_n
let s3_gap_p = {$plot20}.gap_p
if s3_gap_p < s3_gap_ns
  let s3_gap_ns = s3_gap_p
end
let class3_gap_ns = {$plot20}.gap3_n
let class3_gap_p = {$plot20}.gap3_p
if class3_gap_p < class3_gap_ns
  let class3_gap_ns = class3_gap_p
end
echo "error_pct = $&error_pct"
echo "error_n_pct = $&error_n_pct"
echo "error_p_pct = $&error_p_pct"
echo "error_10u_pct = $&error_10u_pct"
echo "error_n_10u_pct = $&error_n_10u_pct"
echo "error_p_10u_pct = $&error_p_10u_pct"
echo "if0_ua = $&if0_ua"
echo "if0_n_ua = $&if0_n_ua"
echo "if0_p_ua = $&if0_p_ua"
echo "droop_na = $&droop_na"
echo "droop_n_na = $&droop_n_na"
echo "droop_p_na = $&droop_p_na"
echo "s3_gap_ns = $&s3_gap_ns"
echo "class3_gap_ns = $&class3_gap_ns"
.endc

.end
