* Three inverters in a chain, last stage first
.subckt INV3CHAINx1 VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.179 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.179 $Y=0.162
M2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.027
M3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.162
M4 N_M4_d A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M5 N_M5_d A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.162
r1 N_M4_d N_M2_g 4.2
r2 N_M5_d N_M2_g 4.2
r3 N_M2_g N_M3_g 1e-05
r4 N_M2_d N_M0_g 4.2
r5 N_M3_d N_M0_g 4.2
r6 N_M0_g N_M1_g 1e-05
.ends
