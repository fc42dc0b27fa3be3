* INV with a transistor line cut short
.subckt INVCUTx1 VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y A VDD
.ends
