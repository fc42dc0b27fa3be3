* NOR2 without the B pull-down
.subckt NOR2FLOATx1 VSS VDD A B Y
*
* VSS VSS
* VDD VDD
* A A
* B B
* Y Y
*
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
M2 Y N_M2_g N_M2_s VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.162
x_PM_NOR2FLOATx1%A vss A N_M0_g N_M1_g PM_NOR2FLOATx1%A
x_PM_NOR2FLOATx1%B vss B N_M2_g
+ PM_NOR2FLOATx1%B
x_PM_NOR2FLOATx1%5 vss N_M1_d N_M2_s PM_NOR2FLOATx1%5
.ends
.subckt PM_NOR2FLOATx1%A vss 4 1 2
c1 1 vss 0.00717846f $X=0.027 $Y=0.036
r1 4 1 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08 $X=0.027
+ $Y=0.234 $X2=0.027 $Y2=0.1845
r2 1 2 1e-05
.ends
.subckt PM_NOR2FLOATx1%B vss 3 1
c1 1 vss 0.00205968f $X=0.0412 $Y=0.135
r1 3 1 8.25
.ends
.subckt PM_NOR2FLOATx1%5 vss 1 2
r1 1 2 2.1
.ends
