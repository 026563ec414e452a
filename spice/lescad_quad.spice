* Lescad copier quad

.include lescad_copier_n.spice
.include lescad_copier_p.spice

.subckt lescad_quad bus_a bus_b park_n park_p n1_g1 n1_g1b n1_g2 n1_g2b n1_g3 n1_g3b n1_g4 n1_g4b
+ n1_g6 n2_g1 n2_g1b n2_g2 n2_g2b n2_g3 n2_g3b n2_g4 n2_g4b n2_g6 p1_g1 p1_g1b p1_g2 p1_g2b p1_g3
+ p1_g3b p1_g4 p1_g4b p1_g6 p1_g6b p2_g1 p2_g1b p2_g2 p2_g2b p2_g3 p2_g3b p2_g4 p2_g4b p2_g6 p2_g6b
+ vxn vbn vbp vdda vssa

* N pair: sample on bus_a, deliver on bus_b
xn1 bus_a bus_b park_n n1_g1 n1_g1b n1_g2 n1_g2b n1_g3 n1_g3b n1_g4 n1_g4b n1_g6 vxn vbn vbp vdda vssa lescad_copier_n
xn2 bus_a bus_b park_n n2_g1 n2_g1b n2_g2 n2_g2b n2_g3 n2_g3b n2_g4 n2_g4b n2_g6 vxn vbn vbp vdda vssa lescad_copier_n

* P pair: sample on bus_b, deliver on bus_a
xp1 bus_b bus_a park_p p1_g1 p1_g1b p1_g2 p1_g2b p1_g3 p1_g3b p1_g4 p1_g4b p1_g6 p1_g6b vbn vbp vdda vssa lescad_copier_p
xp2 bus_b bus_a park_p p2_g1 p2_g1b p2_g2 p2_g2b p2_g3 p2_g3b p2_g4 p2_g4b p2_g6 p2_g6b vbn vbp vdda vssa lescad_copier_p

.ends lescad_quad
