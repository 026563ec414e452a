Lescad loop stability

.include ../spice/lescad_quad.spice
.include ../spice/lescad_input.spice
.include ../spice/lescad_quad_drivers.spice

.param iin=20u
.param cbus=180f

* supplies
vdd vdda 0 {vdd}
vhi hi 0 {vdd}

* bias stand-ins for the bank
ibn vdda vbn 2u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 2u
xbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ifn vdda vfn 2u
xfn vfn vfn 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
ifp vfp 0 2u
xfp vfp vfp vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
vxn vxn 0 0.3

* N sampler in its coarse step. The cell's own S4 stays open and a copy of
* it, in series with the Middlebrook probe, closes the diode loop from d to gc.
ina vdda bsn {iin}
cbn bsn 0 {cbus}
xnsd hi 0 0 0 hi 0 ns_g1 ns_g1b ns_g2 ns_g2b ns_g3 ns_g3b ns_g4 ns_g4b ns_g5 ns_g6 vdda 0 lescad_drv_copier_n
xns bsn 0 0 ns_g1 ns_g1b ns_g2 ns_g2b ns_g3 ns_g3b ns_g4 ns_g4b ns_g5 ns_g6 vfn vxn vbn vbp vdda 0 lescad_copier_n
vprn prn xns.d dc 0 ac 1
iprn 0 xns.d dc 0 ac 0
xs4n xns.gc vdda prn 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* P sampler in its coarse step, broken the same way
ipa bsp 0 {iin}
cbp bsp 0 {cbus}
xpsd hi 0 0 0 hi 0 ps_g1 ps_g1b ps_g2 ps_g2b ps_g3 ps_g3b ps_g4 ps_g4b ps_g5 ps_g6 ps_g6b vdda 0 lescad_drv_copier_p
xps bsp 0 0 ps_g1 ps_g1b ps_g2 ps_g2b ps_g3 ps_g3b ps_g4 ps_g4b ps_g5 ps_g6 ps_g6b vfp vbn vbp vdda 0 lescad_copier_p
vprp prp xps.d dc 0 ac 1
iprp 0 xps.d dc 0 ac 0
xs4p xps.gc vdda prp 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* N deliverer with its gates held and d on a bus loaded by a P sampler's
* memories in diode connection. The amplifier responds only to vx - x, so the
* regulation loop gain follows from the closed-loop response of x to vx.
vgcn xnd.gc 0 0.55
vgfn xnd.gf 0 0.53
vxd vxd 0 0.3 ac 1
xndd 0 hi 0 0 0 0 nd_g1 nd_g1b nd_g2 nd_g2b nd_g3 nd_g3b nd_g4 nd_g4b nd_g5 nd_g6 vdda 0 lescad_drv_copier_n
xnd 0 bdn 0 nd_g1 nd_g1b nd_g2 nd_g2b nd_g3 nd_g3b nd_g4 nd_g4b nd_g5 nd_g6 vfn vxd vbn vbp vdda 0 lescad_copier_n
cbdn bdn 0 {cbus}
vlbdn lbdn bdn 0
xldn1 lbdn lbdn vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xldn2 lbdn lbdn vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* P deliverer on an N sampler's memories. The amplifier is the single device
* xma, so the return ratio follows from a current injected at gk and its gm.
vgcp xpd.gc 0 0.78
vgfp xpd.gf 0 0.8
xpdd 0 hi 0 0 0 0 pd_g1 pd_g1b pd_g2 pd_g2b pd_g3 pd_g3b pd_g4 pd_g4b pd_g5 pd_g6 pd_g6b vdda 0 lescad_drv_copier_p
xpd 0 bdp 0 pd_g1 pd_g1b pd_g2 pd_g2b pd_g3 pd_g3b pd_g4 pd_g4b pd_g5 pd_g6 pd_g6b vfp vbn vbp vdda 0 lescad_copier_p
cbdp bdp 0 {cbus}
vlbdp bdp lbdp 0
xldp1 lbdp lbdp 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xldp2 lbdp lbdp 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
iprg 0 xpd.gk dc 0 ac 1

* Input regulation loop

.param isig = 0
.param sw = 0

* Supplies
vss vssa 0 0

* Bias diodes as the bank draws them
ibn_in vdda vbn_in 2u
xbn_in vbn_in vbn_in vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp_in vbp_in vssa 2u
xbp_in vbp_in vbp_in vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input reference, 0.1 V below vdda through the bank's source impedance
vref vdda refs 0.1
rref refs vin_ref 50k
cref vin_ref vdda 1p

* Sensor
isens vdda iin {isig}
rsens vdda iin 10meg
csens vdda iin 1p

* Input steered onto bus_a, held at its sampling level
vin in_a vssa {vdd}
vbus bus_level vssa 0.55
rbus bus_level bus_a 1k
cbus bus_a vssa 150f

* Loop opened at the common-gate's gate
xdut iin bus_a in_a vin_ref vbn_in vbp_in vdda vssa vamp vg lescad_input_loop
vi vamp vg dc 0 ac {1-sw}
ii vssa vg dc 0 ac {sw}

.control
set num_threads=1

save all @m.xpd.xma.msky130_fd_pr__pfet_01v8_lvt[gm]
op

* hold the deliverer gates at the levels that carry iin
let gcn = v(xns.gc)
let gfn = v(vfn)
let gcp = v(xps.gc)
let gfp = v(vfp)
alter vgcn dc = $&gcn
alter vgfn dc = $&gfn
alter vgcp dc = $&gcp
alter vgfp dc = $&gfp
op
let gma = @m.xpd.xma.msky130_fd_pr__pfet_01v8_lvt[gm]
set opplot = $curplot
let ideliv_n = i(vlbdn)*1e6
let ideliv_p = i(vlbdp)*1e6
let vdeliv_n = v(bdn)
let vdeliv_p = v(bdp)
echo "deliverers: N $&ideliv_n uA at $&vdeliv_n V, P $&ideliv_p uA at $&vdeliv_p V"

* inject a voltage in both samplers
alter vxd acmag=0
alter iprg acmag=0
ac dec 40 1e4 1e11
let tvn = -v(xns.d)/v(prn)
let tvp = -v(xps.d)/v(prp)
set vplot = $curplot

* inject a current in both samplers
alter vprn acmag=0
alter vprp acmag=0
alter iprn acmag=1
alter iprp acmag=1
ac dec 40 1e4 1e11
let tin = -(1+i(vprn))/i(vprn)
let tip = -(1+i(vprp))/i(vprp)
set iplot = $curplot

* excite both deliverers
alter iprn acmag=0
alter iprp acmag=0
alter vxd acmag=1
alter iprg acmag=1
ac dec 40 1e4 1e11
let hn = v(xnd.x)/v(vxd)
let rp = {$opplot}.gma*v(xpd.x)

* combine the loop gains
let ts_n = ({$vplot}.tvn*{$iplot}.tin - 1)/({$vplot}.tvn + {$iplot}.tin + 2)
let ts_p = ({$vplot}.tvp*{$iplot}.tip - 1)/({$vplot}.tvp + {$iplot}.tip + 2)
let td_n = hn/(1 - hn)
let td_p = rp/(1 - rp)
let gs_n = db(ts_n)
let gs_p = db(ts_p)
let gd_n = db(td_n)
let gd_p = db(td_p)
let ps_n = 180*cph(ts_n)/pi
let ps_p = 180*cph(ts_p)/pi
let pd_n = 180*cph(td_n)/pi
let pd_p = 180*cph(td_p)/pi
meas ac ugf_s_n when gs_n=0 fall=1
meas ac ugf_s_p when gs_p=0 fall=1
meas ac ugf_d_n when gd_n=0 fall=1
meas ac ugf_d_p when gd_p=0 fall=1
meas ac ph_s_n find ps_n when gs_n=0 fall=1
meas ac ph_s_p find ps_p when gs_p=0 fall=1
meas ac ph_d_n find pd_n when gd_n=0 fall=1
meas ac ph_d_p find pd_p when gd_p=0 fall=1
meas ac dc_s_n find gs_n at=1e4
meas ac dc_d_n find gd_n at=1e4
meas ac dc_s_p find gs_p at=1e4
meas ac dc_d_p find gd_p at=1e4

* print the margins, worst mode of each copier first
let pm_sample_n_deg = 180 + ph_s_n
let pm_sample_p_deg = 180 + ph_s_p
let pm_deliver_n_deg = 180 + ph_d_n
let pm_deliver_p_deg = 180 + ph_d_p
let pm_copier_n_deg = min(pm_sample_n_deg, pm_deliver_n_deg)
let pm_copier_p_deg = min(pm_sample_p_deg, pm_deliver_p_deg)
let ugf_sample_n_mhz = ugf_s_n/1e6
let ugf_sample_p_mhz = ugf_s_p/1e6
let ugf_deliver_n_mhz = ugf_d_n/1e6
let ugf_deliver_p_mhz = ugf_d_p/1e6
echo "pm_copier_n_deg = $&pm_copier_n_deg"
echo "pm_copier_p_deg = $&pm_copier_p_deg"
echo "pm_sample_n_deg = $&pm_sample_n_deg"
echo "pm_sample_p_deg = $&pm_sample_p_deg"
echo "pm_deliver_n_deg = $&pm_deliver_n_deg"
echo "pm_deliver_p_deg = $&pm_deliver_p_deg"
echo "ugf_sample_n_mhz = $&ugf_sample_n_mhz"
echo "ugf_sample_p_mhz = $&ugf_sample_p_mhz"
echo "ugf_deliver_n_mhz = $&ugf_deliver_n_mhz"
echo "ugf_deliver_p_mhz = $&ugf_deliver_p_mhz"
echo "gain_sample_n_db = $&dc_s_n"
echo "gain_sample_p_db = $&dc_s_p"
echo "gain_deliver_n_db = $&dc_d_n"
echo "gain_deliver_p_db = $&dc_d_p"

* Input regulation loop at four input currents, counters kept in the constants plot
setplot const

let pm = vector(4)
let k = 0
foreach current 0 0.47u 10u 20u
  echo "loop gain at iin = $current"
  alterparam isig = $current
  alterparam sw = 0
  reset
  ac dec 40 100 1g
  set voltage_run = $curplot
  alterparam sw = 1
  reset
  ac dec 40 100 1g

  * Combine the two injections (Middlebrook, Tian)
  let vy = {$voltage_run}.v(vg)
  let tv = -(vy + 1)/vy
  let ti = -i(vi)/(i(vi) + 1)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac unity_hz when loop_db=0
  meas ac unity_deg find loop_deg at=unity_hz
  let pm[k] = 180 + unity_deg
  let dc_db = loop_db[0]
  echo "dc loop gain $&dc_db dB, unity at $&unity_hz Hz"
  let k = k + 1
end

let pm_input_0ua_deg = pm[0]
let pm_input_0p47ua_deg = pm[1]
let pm_input_10ua_deg = pm[2]
let pm_input_20ua_deg = pm[3]
let pm_input_deg = vecmin(pm)
print pm_input_0ua_deg pm_input_0p47ua_deg pm_input_10ua_deg pm_input_20ua_deg
print pm_input_deg
.endc

.end
