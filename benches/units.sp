Lescad reference bank unit ratio
.include ../spice/lescad_bank.spice

* Unit whose error is printed as error_pct: 0 to 2 sink units, 3 to 5 source units.
* Bus levels: a negative value holds the bus at its reset level (vrst_a, vrst_b).
.param unit = 0
.param bus_a_v = -1
.param bus_b_v = -1
.csparam unit = {unit}
.options reltol=1e-4

* Supplies
vdd vdda 0 {vdd}
vss vssa 0 0

* Reference current with a 10 Mohm source impedance
iref_source vssa iref_node 20u
rref_source iref_node vssa 10meg
vref_meas iref_node iref 0

* Buses held at their level through a real load
ba level_a vssa v = {bus_a_v} < 0 ? v(vrst_a) : {bus_a_v}
va_meas level_a load_a 0
ra load_a bus_a 1k
ca bus_a vssa 150f
bb level_b vssa v = {bus_b_v} < 0 ? v(vrst_b) : {bus_b_v}
vb_meas level_b load_b 0
rb load_b bus_b 1k
cb bus_b vssa 150f

* Steering: in slot k, sink unit k on bus_a and source unit k on bus_b, the rest in their dumps.
* Units 2 start on the buses, so that the first slot opens with a swap like the others.
vc0 c0 vssa pwl(0 0 20n 0 20.2n {vdd} 1.5u {vdd} 1.5002u 0)
vc1 c1 vssa pwl(0 0 1.5u 0 1.5002u {vdd} 3u {vdd} 3.0002u 0)
vc2 c2 vssa pwl(0 {vdd} 20n {vdd} 20.2n 0 3u 0 3.0002u {vdd})
vc6 c6 vssa 0
rc0 c0 snk0_a 100
rc1 c1 snk1_a 100
rc2 c2 snk2_a 100
rc3 c0 src0_b 100
rc4 c1 src1_b 100
rc5 c2 src2_b 100
rc6 c6 src0_a 100

* Bias lines loaded as by the other blocks
cl_vbn vbn vssa 200f
cl_vbp vbp vdda 200f
cl_vcn vcn vssa 50f
cl_vcp vcp vdda 50f
cl_vxn vxn vssa 50f
cl_vin_ref vin_ref vdda 50f
cl_park_n park_n vssa 50f
cl_park_p park_p vssa 50f

xbank iref bus_a bus_b snk0_a snk1_a snk2_a src0_a src0_b src1_b src2_b vbn vbp vcn vcp vxn
+ vrst_a vrst_b vin_ref park_n park_p vdda vssa lescad_bank

.control
set num_threads=1
echo "unit ratio: three slots of 1.5 us, one sink and one source unit on the buses in each"
save i(vref_meas) i(va_meas) i(vb_meas) v(bus_a) v(bus_b)
tran 1n 4.5u 0 5n

* Average the last 200 ns of each slot, sinks pull from bus_a and sources push into bus_b
meas tran iref_avg avg i(vref_meas) from=100n to=4.5u
meas tran ia0 avg i(va_meas) from=1.3u to=1.5u
meas tran ib0 avg i(vb_meas) from=1.3u to=1.5u
meas tran ia1 avg i(va_meas) from=2.8u to=3u
meas tran ib1 avg i(vb_meas) from=2.8u to=3u
meas tran ia2 avg i(va_meas) from=4.3u to=4.5u
meas tran ib2 avg i(vb_meas) from=4.3u to=4.5u
meas tran bus_a_avg avg v(bus_a) from=4.3u to=4.5u
meas tran bus_b_avg avg v(bus_b) from=4.3u to=4.5u

* Error of each unit against Iref/2, then the common shift and each unit's spread
let half = iref_avg/2
let errors = vector(6)
let errors[0] = 100*(ia0/half - 1)
let errors[1] = 100*(ia1/half - 1)
let errors[2] = 100*(ia2/half - 1)
let errors[3] = 100*(-ib0/half - 1)
let errors[4] = 100*(-ib1/half - 1)
let errors[5] = 100*(-ib2/half - 1)
let gain_pct = mean(errors)
let spreads = errors - gain_pct
let error_u0_pct = errors[0]
let error_u1_pct = errors[1]
let error_u2_pct = errors[2]
let error_u3_pct = errors[3]
let error_u4_pct = errors[4]
let error_u5_pct = errors[5]
let error_pct = errors[unit]
let spread_pct = spreads[unit]
echo "iref $&iref_avg A, bus_a $&bus_a_avg V, bus_b $&bus_b_avg V"
print error_u0_pct error_u1_pct error_u2_pct error_u3_pct error_u4_pct error_u5_pct
print gain_pct
print error_pct spread_pct

.endc

.end
