* Lescad quad switch drivers

.include lescad_driver.spice

.subckt lescad_quad_drivers n1_s1 n1_s2 n1_s3 n1_s4 n1_s6 n2_s1 n2_s2 n2_s3 n2_s4 n2_s6 p1_s1 p1_s2
+ p1_s3 p1_s4 p1_s6 p2_s1 p2_s2 p2_s3 p2_s4 p2_s6 n1_g1 n1_g1b n1_g2 n1_g2b n1_g3 n1_g3b n1_g4
+ n1_g4b n1_g6 n2_g1 n2_g1b n2_g2 n2_g2b n2_g3 n2_g3b n2_g4 n2_g4b n2_g6 p1_g1 p1_g1b p1_g2 p1_g2b
+ p1_g3 p1_g3b p1_g4 p1_g4b p1_g6 p1_g6b p2_g1 p2_g1b p2_g2 p2_g2b p2_g3 p2_g3b p2_g4 p2_g4b p2_g6
+ p2_g6b vdda vssa

xn1 n1_s1 n1_s2 n1_s3 n1_s4 n1_s6 n1_g1 n1_g1b n1_g2 n1_g2b n1_g3 n1_g3b n1_g4 n1_g4b n1_g6 vdda vssa lescad_drv_copier_n
xn2 n2_s1 n2_s2 n2_s3 n2_s4 n2_s6 n2_g1 n2_g1b n2_g2 n2_g2b n2_g3 n2_g3b n2_g4 n2_g4b n2_g6 vdda vssa lescad_drv_copier_n
xp1 p1_s1 p1_s2 p1_s3 p1_s4 p1_s6 p1_g1 p1_g1b p1_g2 p1_g2b p1_g3 p1_g3b p1_g4 p1_g4b p1_g6 p1_g6b vdda vssa lescad_drv_copier_p
xp2 p2_s1 p2_s2 p2_s3 p2_s4 p2_s6 p2_g1 p2_g1b p2_g2 p2_g2b p2_g3 p2_g3b p2_g4 p2_g4b p2_g6 p2_g6b vdda vssa lescad_drv_copier_p

* gate lines to the quad
cw_n1_g1 n1_g1 vssa 4f $ estimated wire load
cw_n1_g1b n1_g1b vssa 4f $ estimated wire load
cw_n1_g2 n1_g2 vssa 4f $ estimated wire load
cw_n1_g2b n1_g2b vssa 4f $ estimated wire load
cw_n1_g3 n1_g3 vssa 4f $ estimated wire load
cw_n1_g3b n1_g3b vssa 4f $ estimated wire load
cw_n1_g4 n1_g4 vssa 4f $ estimated wire load
cw_n1_g4b n1_g4b vssa 4f $ estimated wire load
cw_n1_g6 n1_g6 vssa 4f $ estimated wire load
cw_n2_g1 n2_g1 vssa 4f $ estimated wire load
cw_n2_g1b n2_g1b vssa 4f $ estimated wire load
cw_n2_g2 n2_g2 vssa 4f $ estimated wire load
cw_n2_g2b n2_g2b vssa 4f $ estimated wire load
cw_n2_g3 n2_g3 vssa 4f $ estimated wire load
cw_n2_g3b n2_g3b vssa 4f $ estimated wire load
cw_n2_g4 n2_g4 vssa 4f $ estimated wire load
cw_n2_g4b n2_g4b vssa 4f $ estimated wire load
cw_n2_g6 n2_g6 vssa 4f $ estimated wire load
cw_p1_g1 p1_g1 vssa 4f $ estimated wire load
cw_p1_g1b p1_g1b vssa 4f $ estimated wire load
cw_p1_g2 p1_g2 vssa 4f $ estimated wire load
cw_p1_g2b p1_g2b vssa 4f $ estimated wire load
cw_p1_g3 p1_g3 vssa 4f $ estimated wire load
cw_p1_g3b p1_g3b vssa 4f $ estimated wire load
cw_p1_g4 p1_g4 vssa 4f $ estimated wire load
cw_p1_g4b p1_g4b vssa 4f $ estimated wire load
cw_p1_g6 p1_g6 vssa 4f $ estimated wire load
cw_p1_g6b p1_g6b vssa 4f $ estimated wire load
cw_p2_g1 p2_g1 vssa 4f $ estimated wire load
cw_p2_g1b p2_g1b vssa 4f $ estimated wire load
cw_p2_g2 p2_g2 vssa 4f $ estimated wire load
cw_p2_g2b p2_g2b vssa 4f $ estimated wire load
cw_p2_g3 p2_g3 vssa 4f $ estimated wire load
cw_p2_g3b p2_g3b vssa 4f $ estimated wire load
cw_p2_g4 p2_g4 vssa 4f $ estimated wire load
cw_p2_g4b p2_g4b vssa 4f $ estimated wire load
cw_p2_g6 p2_g6 vssa 4f $ estimated wire load
cw_p2_g6b p2_g6b vssa 4f $ estimated wire load

.ends lescad_quad_drivers
