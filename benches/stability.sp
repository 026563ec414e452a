Lescad loop stability

.include ../spice/lescad_bank.spice
.include ../spice/lescad_input.spice
.include ../spice/lescad_driver.spice
.include ../spice/lescad_copier_n.spice
.include ../spice/lescad_copier_p.spice

.param cbus=180f

* supply through its source resistance
vsupply supply 0 {vdd}
rsupply supply vdda 1
vss vssa 0 0

* reference: a cascoded bias-block output with its routing
ireference vdda iref 20u
rreference vdda iref 1g
creference iref 0 0.5p

* Bank. Its bus_b port feeds nsamp, where the N copier samples from the
* source units and the input stage; its bus_a port is psamp, where the P
* copier samples into the sink units.
xbank iref psamp nsamp snk0_a snk1_a 0 0 src0_b src1_b src2_b vbn vbp vcn vcp vxn
+ vrst_a vrst_b vin_ref park_n park_p vdda vssa lescad_bank
cw_park_n park_n vssa 15f
cw_park_p park_p vssa 15f

* bus loads of the rest of the converter
cnsamp nsamp vssa {cbus}
cpsamp psamp vssa {cbus}
cndel ndel vssa {cbus}
cpdel pdel vssa {cbus}

* Copiers under test. Each samples in its coarse step, then holds its gates
* and delivers into a sampler of the other type. An AC run needs a DC path on
* a held gate, so each gate is held through 10 Mohm, open at the loop
* frequencies, from the level that its own coarse step left.
xndd n_s1 n_s2 n_s3 n_s4 n_s6 n_g1 n_g1b n_g2 n_g2b n_g3 n_g3b n_g4 n_g4b n_g6 vdda vssa lescad_drv_copier_n
xnd nsamp ndel park_n n_g1 n_g1b n_g2 n_g2b n_g3 n_g3b n_g4 n_g4b n_g6 vxn vbn vbp vdda vssa lescad_copier_n
vhcn hcn 0 0.5
vhfn hfn 0 0.5
rhcn hcn xnd.gc 10meg
rhfn hfn xnd.gf 10meg
xpdd p_s1 p_s2 p_s3 p_s4 p_s6 p_g1 p_g1b p_g2 p_g2b p_g3 p_g3b p_g4 p_g4b p_g6 p_g6b vdda vssa lescad_drv_copier_p
xpd psamp pdel park_p p_g1 p_g1b p_g2 p_g2b p_g3 p_g3b p_g4 p_g4b p_g6 p_g6b vbn vbp vdda vssa lescad_copier_p
vhcp hcp 0 1
vhfp hfp 0 1
rhcp hcp xpd.gc 10meg
rhfp hfp xpd.gf 10meg

* next stages: samplers in their coarse step, each behind an ammeter
vmn ndel nload 0
xpld vdda 0 vdda vdda 0 pl_g1 pl_g1b pl_g2 pl_g2b pl_g3 pl_g3b pl_g4 pl_g4b pl_g6 pl_g6b vdda vssa lescad_drv_copier_p
xpl nload 0 park_p pl_g1 pl_g1b pl_g2 pl_g2b pl_g3 pl_g3b pl_g4 pl_g4b pl_g6 pl_g6b vbn vbp vdda vssa lescad_copier_p
vmp pload pdel 0
xnld vdda 0 vdda vdda 0 nl_g1 nl_g1b nl_g2 nl_g2b nl_g3 nl_g3b nl_g4 nl_g4b nl_g6 vdda vssa lescad_drv_copier_n
xnl pload 0 park_n nl_g1 nl_g1b nl_g2 nl_g2b nl_g3 nl_g3b nl_g4 nl_g4b nl_g6 vxn vbn vbp vdda vssa lescad_copier_n

* AC currents, each in parallel with the device whose gm the loop gain is
* taken against: the memories for the sample loops, the N amplifier's output
* device and the P amplifier for the regulation loops
iinjn xnd.x 0 dc 0 ac 0
iinjp vdda xpd.x dc 0 ac 0
iregn xnd.t xnd.gk dc 0 ac 0
iregp 0 xpd.gk dc 0 ac 0

* controls into the blocks' own drivers, sample mode to begin with
vn_s1 n_s1 0 {vdd}
vn_s2 n_s2 0 0
vn_s4 n_s4 0 {vdd}
vn_s3 n_s3 0 {vdd}
vn_s6 n_s6 0 0
vp_s1 p_s1 0 {vdd}
vp_s2 p_s2 0 0
vp_s4 p_s4 0 {vdd}
vp_s3 p_s3 0 {vdd}
vp_s6 p_s6 0 0
vsrc0 src0_b 0 0
vsrc1 src1_b 0 {vdd}
vsrc2 src2_b 0 0
vsnk0 snk0_a 0 {vdd}
vsnk1 snk1_a 0 0

* Input stage with its loop opened between vamp and vg, steered onto nsamp
* only for its own runs, where the N copier samples iin + U as in c1
isens vdda iin 0
rsens vdda iin 10meg
csens vdda iin 1p
vin_a in_a 0 0
xinput iin nsamp in_a vin_ref vbn vbp vdda vssa vamp vg lescad_input_loop
vi vamp vg dc 0 ac 0
ii vssa vg dc 0 ac 0
cw_iin iin vssa 20f
cw_vin_ref vin_ref vssa 10f

.control
set num_threads=1
save all @m.xnd.xmc.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xpd.xmc.msky130_fd_pr__pfet_01v8[gm]
+ @m.xnd.xpb.msky130_fd_pr__pfet_01v8[gm] @m.xpd.xma.msky130_fd_pr__pfet_01v8_lvt[gm]

* Copier loops at 10 and 20 uA, results kept in the constants plot
setplot const
let vddc = @vsupply[dc]
let pm_sn = vector(2)
let pm_sp = vector(2)
let pm_dn = vector(2)
let pm_dp = vector(2)
let ugf_sn = vector(2)
let ugf_sp = vector(2)
let ugf_dn = vector(2)
let ugf_dp = vector(2)
let k = 0
foreach units 1 2
  if k = 0
    echo "copier loops at 10 uA"
  else
    echo "copier loops at 20 uA"
  end

  * sample in the coarse step, then put the hold sources at the gate levels
  alter vn_s1 dc = $&vddc
  alter vn_s2 dc = 0
  alter vn_s4 dc = $&vddc
  alter vn_s3 dc = $&vddc
  alter vp_s1 dc = $&vddc
  alter vp_s2 dc = 0
  alter vp_s4 dc = $&vddc
  alter vp_s3 dc = $&vddc
  alter vsrc1 dc = $&vddc
  alter vsnk0 dc = $&vddc
  if $units = 2
    alter vsrc2 dc = $&vddc
    alter vsnk1 dc = $&vddc
  else
    alter vsrc2 dc = 0
    alter vsnk1 dc = 0
  end
  op
  let hold = v(xnd.gc)
  alter vhcn dc = $&hold
  let hold = v(xnd.gf)
  alter vhfn dc = $&hold
  let hold = v(xpd.gc)
  alter vhcp dc = $&hold
  let hold = v(xpd.gf)
  alter vhfp dc = $&hold
  op
  let gm_n = @m.xnd.xmc.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm_p = @m.xpd.xmc.msky130_fd_pr__pfet_01v8[gm]
  set sampleop = $curplot

  * sample loops: return ratio against each memory's gm
  alter iinjn acmag = 1
  alter iinjp acmag = 1
  ac dec 20 1e5 1e10
  let r_n = -{$sampleop}.gm_n*v(xnd.gc)
  let r_p = {$sampleop}.gm_p*v(xpd.gc)
  let t_n = r_n/(1 - r_n)
  let t_p = r_p/(1 - r_p)
  let g_n = db(t_n)
  let g_p = db(t_p)
  let ph_n = 180*cph(t_n)/pi
  let ph_p = 180*cph(t_p)/pi
  meas ac f_n when g_n=0 fall=1
  meas ac f_p when g_p=0 fall=1
  meas ac a_n find ph_n when g_n=0 fall=1
  meas ac a_p find ph_p when g_p=0 fall=1
  let pm_sn[k] = 180 + a_n
  let pm_sp[k] = 180 + a_p
  let ugf_sn[k] = f_n/1e6
  let ugf_sp[k] = f_p/1e6
  alter iinjn acmag = 0
  alter iinjp acmag = 0

  * hold and deliver into the next stage
  alter vn_s1 dc = 0
  alter vn_s4 dc = 0
  alter vn_s3 dc = 0
  alter vn_s2 dc = $&vddc
  alter vp_s1 dc = 0
  alter vp_s4 dc = 0
  alter vp_s3 dc = 0
  alter vp_s2 dc = $&vddc
  alter vsrc1 dc = 0
  alter vsrc2 dc = 0
  alter vsnk0 dc = 0
  alter vsnk1 dc = 0
  op
  let gmb_n = @m.xnd.xpb.msky130_fd_pr__pfet_01v8[gm]
  let gma_p = @m.xpd.xma.msky130_fd_pr__pfet_01v8_lvt[gm]
  let deliv_n = -1e6*i(vmn)
  let deliv_p = -1e6*i(vmp)
  let level_n = v(ndel)
  let level_p = v(pdel)
  echo "delivering: N $&deliv_n uA at $&level_n V, P $&deliv_p uA at $&level_p V"
  set deliverop = $curplot

  * regulation loops of the deliverers
  alter iregn acmag = 1
  alter iregp acmag = 1
  ac dec 20 1e5 1e10
  let r_n = -{$deliverop}.gmb_n*(v(xnd.t) - v(xnd.x))
  let r_p = {$deliverop}.gma_p*v(xpd.x)
  let t_n = r_n/(1 - r_n)
  let t_p = r_p/(1 - r_p)
  let g_n = db(t_n)
  let g_p = db(t_p)
  let ph_n = 180*cph(t_n)/pi
  let ph_p = 180*cph(t_p)/pi
  meas ac f_n when g_n=0 fall=1
  meas ac f_p when g_p=0 fall=1
  meas ac a_n find ph_n when g_n=0 fall=1
  meas ac a_p find ph_p when g_p=0 fall=1
  let pm_dn[k] = 180 + a_n
  let pm_dp[k] = 180 + a_p
  let ugf_dn[k] = f_n/1e6
  let ugf_dp[k] = f_p/1e6
  alter iregn acmag = 0
  alter iregp acmag = 0
  setplot const
  let k = k + 1
end

* Input regulation loop at four input currents, with the N copier sampling
* iin + U as in c1
alter vn_s2 dc = 0
alter vn_s1 dc = $&vddc
alter vn_s4 dc = $&vddc
alter vn_s3 dc = $&vddc
alter vsrc1 dc = $&vddc
alter vin_a dc = $&vddc
let pm_in = vector(4)
let j = 0
foreach current 0 0.47u 10u 20u
  echo "input loop at iin = $current"
  alter isens dc = $current
  alter vi acmag = 1
  alter ii acmag = 0
  ac dec 20 1e3 1e9
  set voltage_run = $curplot
  alter vi acmag = 0
  alter ii acmag = 1
  ac dec 20 1e3 1e9

  * combine the two injections (Middlebrook, Tian)
  let vy = {$voltage_run}.v(vg)
  let tv = -(vy + 1)/vy
  let ti = -i(vi)/(i(vi) + 1)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac unity_hz when loop_db=0
  meas ac unity_deg find loop_deg at=unity_hz
  let pm_in[j] = 180 + unity_deg
  let dc_db = loop_db[0]
  echo "dc loop gain $&dc_db dB, unity at $&unity_hz Hz"
  setplot const
  let j = j + 1
end

* print the margins, the worst mode and current of each copier first
let pm_sample_n_deg = vecmin(pm_sn)
let pm_sample_p_deg = vecmin(pm_sp)
let pm_deliver_n_deg = vecmin(pm_dn)
let pm_deliver_p_deg = vecmin(pm_dp)
let pm_copier_n_deg = min(pm_sample_n_deg, pm_deliver_n_deg)
let pm_copier_p_deg = min(pm_sample_p_deg, pm_deliver_p_deg)
echo "pm_copier_n_deg = $&pm_copier_n_deg"
echo "pm_copier_p_deg = $&pm_copier_p_deg"
echo "pm_sample_n_deg = $&pm_sample_n_deg"
echo "pm_sample_p_deg = $&pm_sample_p_deg"
echo "pm_deliver_n_deg = $&pm_deliver_n_deg"
echo "pm_deliver_p_deg = $&pm_deliver_p_deg"
let value = pm_sn[0]
echo "pm_sample_n_10ua_deg = $&value"
let value = pm_sn[1]
echo "pm_sample_n_20ua_deg = $&value"
let value = pm_sp[0]
echo "pm_sample_p_10ua_deg = $&value"
let value = pm_sp[1]
echo "pm_sample_p_20ua_deg = $&value"
let value = pm_dn[0]
echo "pm_deliver_n_10ua_deg = $&value"
let value = pm_dn[1]
echo "pm_deliver_n_20ua_deg = $&value"
let value = pm_dp[0]
echo "pm_deliver_p_10ua_deg = $&value"
let value = pm_dp[1]
echo "pm_deliver_p_20ua_deg = $&value"
let value = ugf_sn[1]
echo "ugf_sample_n_20ua_mhz = $&value"
let value = ugf_sp[1]
echo "ugf_sample_p_20ua_mhz = $&value"
let value = ugf_dn[1]
echo "ugf_deliver_n_20ua_mhz = $&value"
let value = ugf_dp[1]
echo "ugf_deliver_p_20ua_mhz = $&value"
let pm_input_0ua_deg = pm_in[0]
let pm_input_0p47ua_deg = pm_in[1]
let pm_input_10ua_deg = pm_in[2]
let pm_input_20ua_deg = pm_in[3]
let pm_input_deg = vecmin(pm_in)
echo "pm_input_deg = $&pm_input_deg"
echo "pm_input_0ua_deg = $&pm_input_0ua_deg"
echo "pm_input_0p47ua_deg = $&pm_input_0p47ua_deg"
echo "pm_input_10ua_deg = $&pm_input_10ua_deg"
echo "pm_input_20ua_deg = $&pm_input_20ua_deg"
.endc

.end
