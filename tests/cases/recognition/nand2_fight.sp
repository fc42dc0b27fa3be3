* NAND2 with its pull-downs in parallel
.subckt NAND2FIGHTx1 VSS VDD A B Y
*
* VSS VSS
* VDD VDD
* A A
* B B
* Y Y
*
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.027
M2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
M3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.162
x_PM_NAND2FIGHTx1%A vss A N_M0_g N_M2_g PM_NAND2FIGHTx1%A
x_PM_NAND2FIGHTx1%B vss B N_M1_g N_M3_g PM_NAND2FIGHTx1%B
x_PM_NAND2FIGHTx1%Y vss Y N_M0_d N_M1_d N_M2_d N_M3_d
+ PM_NAND2FIGHTx1%Y
.ends
.subckt PM_NAND2FIGHTx1%A vss 4 1 2
c1 1 vss 0.00717846f $X=0.027 $Y=0.036
r1 4 1 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08
r2 1 2 1e-05
.ends
.subckt PM_NAND2FIGHTx1%B vss 4 1 2
c1 1 vss 0.00717846f $X=0.081 $Y=0.036
r1 4 1 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08
r2 1 2 1e-05
.ends
.subckt PM_NAND2FIGHTx1%Y vss 9 1 2 3 4
c1 9 vss 0.0112f $X=0.162 $Y=0.135
r1 9 1 3.1
r2 9 2 3.1
r3 9 3 3.1
r4 9 4 3.1
.ends
