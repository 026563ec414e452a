* Lescad analog top

.subckt lescad_adc iin iref cmp n1_s1 n1_s2 n1_s3 n1_s4 n1_s6 n2_s1 n2_s2 n2_s3 n2_s4 n2_s6 p1_s1
+ p1_s2 p1_s3 p1_s4 p1_s6 p2_s1 p2_s2 p2_s3 p2_s4 p2_s6 snk0_a snk1_a snk2_a src0_a src0_b src1_b
+ src2_b in_a cmp_sel_a cmp_sel_b cmp_rst cmp_lat vdda vssa

* reference bank and biases
xbank iref bus_a bus_b snk0_a snk1_a snk2_a src0_a src0_b src1_b src2_b vbn vbp vcn vcp vxn
+ vrst_a vrst_b vin_ref park_n park_p vdda vssa lescad_bank

* input stage
xinput iin bus_a in_a vin_ref vbn vbp vdda vssa lescad_input

* copiers and their switch drivers
xdrivers n1_s1 n1_s2 n1_s3 n1_s4 n1_s6 n2_s1 n2_s2 n2_s3 n2_s4 n2_s6 p1_s1 p1_s2 p1_s3 p1_s4 p1_s6
+ p2_s1 p2_s2 p2_s3 p2_s4 p2_s6 n1_g1 n1_g1b n1_g2 n1_g2b n1_g3 n1_g3b n1_g4 n1_g4b n1_g6 n2_g1
+ n2_g1b n2_g2 n2_g2b n2_g3 n2_g3b n2_g4 n2_g4b n2_g6 p1_g1 p1_g1b p1_g2 p1_g2b p1_g3 p1_g3b p1_g4
+ p1_g4b p1_g6 p1_g6b p2_g1 p2_g1b p2_g2 p2_g2b p2_g3 p2_g3b p2_g4 p2_g4b p2_g6 p2_g6b vdda vssa lescad_quad_drivers
xquad bus_a bus_b park_n park_p n1_g1 n1_g1b n1_g2 n1_g2b n1_g3 n1_g3b n1_g4 n1_g4b n1_g6 n2_g1
+ n2_g1b n2_g2 n2_g2b n2_g3 n2_g3b n2_g4 n2_g4b n2_g6 p1_g1 p1_g1b p1_g2 p1_g2b p1_g3 p1_g3b p1_g4
+ p1_g4b p1_g6 p1_g6b p2_g1 p2_g1b p2_g2 p2_g2b p2_g3 p2_g3b p2_g4 p2_g4b p2_g6 p2_g6b vxn vbn vbp
+ vdda vssa lescad_quad

* comparator
xcomparator bus_a bus_b cmp cmp_sel_a cmp_sel_b cmp_rst cmp_lat vrst_a vrst_b vbn vbp vdda vssa lescad_comparator

* routing between the blocks
cw_bus_a bus_a vssa 20f $ estimated wire load
cw_bus_b bus_b vssa 20f $ estimated wire load
cw_park_n park_n vssa 15f $ estimated wire load
cw_park_p park_p vssa 15f $ estimated wire load
cw_vbn vbn vssa 20f $ estimated wire load
cw_vbp vbp vssa 20f $ estimated wire load
cw_vxn vxn vssa 10f $ estimated wire load
cw_vrst_a vrst_a vssa 10f $ estimated wire load
cw_vrst_b vrst_b vssa 10f $ estimated wire load
cw_vin_ref vin_ref vssa 10f $ estimated wire load
cw_iin iin vssa 20f $ estimated wire load
.ends lescad_adc
