* BUFx4_ASAP7_75t_R coupled paths, one point written out plainly
* Second simulation of a study point: the victim input falls while the aggressor input
* rises (or stays low when aswing is 0). The test writes models.sp, cells.sp and point.sp,
* which set the rails, the edge times and the output threshold.

.include "models.sp"
.include "cells.sp"
.include "point.sp"
.option noopiter klu abstol=1e-9
.temp 125

* stage rails
vdd1 vdd1 0 {0.7*fv1}
vdd2 vdd2 0 {0.7*fv2}
vdd3 vdd3 0 {0.7*fv3}
vdd4 vdd4 0 {0.7*fv4}
vss1 vss1 0 {0.7*fg1}
vss2 vss2 0 {0.7*fg2}
vss3 vss3 0 {0.7*fg3}
vss4 vss4 0 {0.7*fg4}

* driver waveform at 20 ps: victim falling, aggressor rising
vinv inv 0 pwl(0 0.7 {tv} 0.7 {tv+1.5p} 0.679 {tv+2.5p} 0.63 {tv+3.375p} 0.588879 
+ {tv+4.375p} 0.54511 {tv+5.375p} 0.504438 {tv+6.375p} 0.466541 {tv+7.375p} 0.43113 
+ {tv+8.5p} 0.393944 {tv+10.75p} 0.326758 {tv+12p} 0.292929 {tv+13.25p} 0.261195 
+ {tv+16p} 0.197482 {tv+19p} 0.135411 {tv+22.5p} 0.07 {tv+24.875p} 0.0287119 
+ {tv+26.625p} 0)
vina ina 0 pwl(0 0 {ta} 0 {ta+1.5p} {aswing*0.03} {ta+2.5p} {aswing*0.1} 
+ {ta+3.375p} {aswing*0.158744} {ta+4.375p} {aswing*0.221271} 
+ {ta+5.375p} {aswing*0.279374} {ta+6.375p} {aswing*0.333513} {ta+7.375p} {aswing*0.3841} 
+ {ta+8.5p} {aswing*0.437223} {ta+10.75p} {aswing*0.533203} {ta+12p} {aswing*0.58153} 
+ {ta+13.25p} {aswing*0.626864} {ta+16p} {aswing*0.717883} {ta+19p} {aswing*0.806555} 
+ {ta+22.5p} {aswing*0.9} {ta+24.875p} {aswing*0.958983} {ta+26.625p} {aswing*1})

* victim: driver, 20 um of M2 as three pi segments (46.2311 Ohm and 0.184542 fF per um), receiver
xv1 vss1 vdd1 inv wv0 BUFx4_ASAP7_75t_R
rv1 wv0 wv1 308.207
rv2 wv1 wv2 308.207
rv3 wv2 wv3 308.207
cv0 wv0 0 0.615140f
cv1 wv1 0 1.230280f
cv2 wv2 0 1.230280f
cv3 wv3 0 0.615140f
xv2 vss2 vdd2 wv3 outv BUFx4_ASAP7_75t_R
cv outv 0 10f

* aggressor
xa1 vss3 vdd3 ina wa0 BUFx4_ASAP7_75t_R
ra1 wa0 wa1 308.207
ra2 wa1 wa2 308.207
ra3 wa2 wa3 308.207
ca0 wa0 0 0.615140f
ca1 wa1 0 1.230280f
ca2 wa2 0 1.230280f
ca3 wa3 0 0.615140f
xa2 vss4 vdd4 wa3 outa BUFx4_ASAP7_75t_R
ca outa 0 10f

* coupling
cc0 wv0 wa0 0.5f
cc1 wv1 wa1 0.5f
cc2 wv2 wa2 0.5f
cc3 wv3 wa3 0.5f

.tran 1p 700p
.meas tran tin when v(inv)=0.35 fall=1
.meas tran tout when v(outv)=vmid fall=last
.meas tran delay param='tout-tin'
.end
