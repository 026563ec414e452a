Lescad reference bank P regulation loop
.include ../spice/lescad_bank.spice

.options reltol=1e-4

* Supplies
vdd vdda 0 {vdd}
vss vssa 0 0

* Reference current with a 10 Mohm source impedance
iref_source vssa iref 20u
rref_source iref vssa 10meg

* Buses held at their reset levels through a real load, units in their dumps
ba level_a vssa v = v(vrst_a)
ra level_a bus_a 1k
ca bus_a vssa 150f
bb level_b vssa v = v(vrst_b)
rb level_b bus_b 1k
cb bus_b vssa 150f
vsteer steer vssa 0
rc0 steer snk0_a 100
rc1 steer snk1_a 100
rc2 steer snk2_a 100
rc3 steer src0_b 100
rc4 steer src1_b 100
rc5 steer src2_b 100
rc6 steer src0_a 100

* Bias lines loaded as by the other blocks
cl_vbn vbn vssa 200f
cl_vbp vbp vdda 200f
cl_vcn vcn vssa 50f
cl_vcp vcp vdda 50f
cl_vxn vxn vssa 50f
cl_vin_ref vin_ref vdda 50f
cl_park_n park_n vssa 50f
cl_park_p park_p vssa 50f

* The bank as its two parts, with the loop opened at the follower's gate: p2c is the
* cascode side (return), p2f the follower and compensation side (forward)
xcore iref bus_a bus_b snk0_a snk1_a snk2_a src0_a src0_b src1_b src2_b vbn vbp vcn vcp vxn
+ vrst_a vrst_b vin_ref park_n park_p p2c vgp vbw vdda vssa lescad_bank_core
xfollower p2f vgp vbw vdda vssa lescad_bank_follower
vprobe p2c p2f dc 0 ac 0
iprobe vssa p2f dc 0 ac 0

.control
set num_threads=1
save v(p2c) v(p2f) v(vgp) i(vprobe)
op
let p2_v = v(p2c)
let vgp_v = v(vgp)
echo "operating point: p2 $&p2_v V, vgp $&vgp_v V"

* Inject a voltage, then a current, at the break
echo "P loop: voltage injection"
alter vprobe acmag=1
ac dec 40 1e3 1e9
set voltage_run = $curplot
echo "P loop: current injection"
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e9
set current_run = $curplot

* Combine the two injections (Middlebrook, Tian)
let vx = {$voltage_run}.v(p2f)
let tv = -(vx + 1)/vx
let ix = {$current_run}.i(vprobe)
let ti = -ix/(ix + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_bank_db find loop_db at=1e3
meas ac ugf_bank_hz when loop_db=0 fall=1
meas ac phase_bank_deg find loop_deg when loop_db=0 fall=1
let pm_bank_deg = 180 + phase_bank_deg
let ugf_bank_khz = ugf_bank_hz/1e3
print gain_bank_db ugf_bank_khz pm_bank_deg
.endc

.end
