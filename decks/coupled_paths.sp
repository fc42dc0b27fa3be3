* PRONG coupled paths: @VICTIM@ pin @PIN@ at @CORNER@
* Filled by `prong noise` into @FOLDER@/coupled_paths.sp; run it there with `ngspice -b coupled_paths.sp`.
* Buffer-chain circuit of Motivational Experiments, section 2.4.1, Figure 2.1: a victim and an
* aggressor path, each a driver, a three-segment pi wire and a receiver loaded with @LOAD_FF@ fF,
* with one coupling capacitor per wire node. Every gate has its own VDD and VSS source.

.include "@MODELS@"
.include "cells.sp"
@OPTIONS@
.temp @TEMP@

.param vdd=@VDD@ slew=@SLEW@
.param rseg=@RSEG@ cseg=@CSEG@ cc=@CC@ cload=@CLOAD@

* stage rails: VDD as a share of nominal, ground as a share of nominal VDD
.param fv1=1 fv2=1 fv3=1 fv4=1
.param fg1=0 fg2=0 fg3=0 fg4=0

* input edges: start level, end level and start time of each driver input
.param vv0=0 vv1=0 tv=@SETTLE@ va0=0 va1=0 ta=@SETTLE@

vdd1 vdd1 0 {vdd*fv1}
vdd2 vdd2 0 {vdd*fv2}
vdd3 vdd3 0 {vdd*fv3}
vdd4 vdd4 0 {vdd*fv4}
vss1 vss1 0 {vdd*fg1}
vss2 vss2 0 {vdd*fg2}
vss3 vss3 0 {vdd*fg3}
vss4 vss4 0 {vdd*fg4}

vinv inv 0 pwl(0 {vv0} {tv} {vv0}@VICTIM_EDGE@)
vina ina 0 pwl(0 {va0} {ta} {va0}@AGGRESSOR_EDGE@)

* victim path: stage 1 drives wire wv, stage 2 receives it
xstage1 @STAGE1_PORTS@ @VICTIM@
rv1 wv0 wv1 {rseg}
rv2 wv1 wv2 {rseg}
rv3 wv2 wv3 {rseg}
cv0 wv0 0 {cseg/2}
cv1 wv1 0 {cseg}
cv2 wv2 0 {cseg}
cv3 wv3 0 {cseg/2}
xstage2 @STAGE2_PORTS@ @BUFFER@
cloadv outv 0 {cload}

* aggressor path: stage 3 drives wire wa, stage 4 receives it
xstage3 @STAGE3_PORTS@ @BUFFER@
ra1 wa0 wa1 {rseg}
ra2 wa1 wa2 {rseg}
ra3 wa2 wa3 {rseg}
ca0 wa0 0 {cseg/2}
ca1 wa1 0 {cseg}
ca2 wa2 0 {cseg}
ca3 wa3 0 {cseg/2}
xstage4 @STAGE4_PORTS@ @BUFFER@
cloada outa 0 {cload}

* coupling, node for node
cc0 wv0 wa0 {cc}
cc1 wv1 wa1 {cc}
cc2 wv2 wa2 {cc}
cc3 wv3 wa3 {cc}

.control
option noinit
@POINTS@
quit
.endc
.end

*@point
* point @ID@: @DESCRIPTION@
alterparam fv1 = @FV1@
alterparam fv2 = @FV2@
alterparam fv3 = @FV3@
alterparam fv4 = @FV4@
alterparam fg1 = @FG1@
alterparam fg2 = @FG2@
alterparam fg3 = @FG3@
alterparam fg4 = @FG4@
alterparam vv0 = @VV0@
alterparam vv1 = @VV1@
alterparam tv = @TV@
alterparam va0 = @VA0@
alterparam va1 = @VA1@
alterparam ta = @TA@
reset
echo "point @ID@"
tran @STEP@ @TSTOP@ 0 @STEP@
@MEASURES@
destroy all
*@end

*@delay
* path delay: victim input to the last crossing of the receiver output in its final
* direction, at the middle of stage 2's own rails; an aggressor can pull the wire back
* after a first crossing. The output's gap from its final rail at the stop time, as a share
* of the swing, comes first: a point that has not settled measures nothing and runs again
* in a longer window.
let last = length(time) - 1
let final_gap = abs(v(outv)[last] - @VOUT_FINAL@) / @VOUT_SWING@
echo "@ID@_final_gap = $&final_gap"
if final_gap le @SETTLE_SHARE@
  meas tran tin when v(inv)=@VIN_MID@ @IN_DIR@=1
  meas tran tout when v(outv)=@VOUT_MID@ @OUT_DIR@=last
  let delay = tout - tin
  let above = v(outv) gt @VOUT_MID@
  let crossings = mean(abs(above[1,last] - above[0,last-1])) * last
  echo "@ID@_delay = $&delay"
  echo "@ID@_crossings = $&crossings"
end
*@end

*@victim_wire
* victim wire at the receiver input: crossing and 10 % to 90 % transition; receiver output
* tail from its last middle crossing to within the settle share of its rail
meas tran wire_mid when v(wv3)=@VWIRE_MID@ @OUT_DIR@=1
meas tran wire_from when v(wv3)=@VWIRE_FROM@ @OUT_DIR@=1
meas tran wire_to when v(wv3)=@VWIRE_TO@ @OUT_DIR@=1
meas tran out_mid when v(outv)=@VOUT_MID@ @OUT_DIR@=last
meas tran out_near when v(outv)=@VOUT_NEAR@ @OUT_DIR@=last
let wire_cross = wire_mid - @TV@
let wire_transition = wire_to - wire_from
let out_tail = out_near - out_mid
echo "@ID@_wire_cross = $&wire_cross"
echo "@ID@_wire_transition = $&wire_transition"
echo "@ID@_out_tail = $&out_tail"
*@end

*@aggressor_wire
* aggressor wire at the receiver input: crossing after its input edge starts
meas tran agg_mid when v(wa3)=@VWIRE_MID@ @AGG_DIR@=1
let agg_cross = agg_mid - @TA@
echo "@ID@_agg_cross = $&agg_cross"
*@end

*@glitch
* glitch on a quiet victim: the largest excursion of the receiver input and output towards
* the other rail after the aggressor edge starts, from their levels at that start. The
* receiver input's gap from that level at the stop time, as a share of stage 1's swing,
* comes first, as for a delay.
meas tran in_base find v(wv3) at=@TA@
let last = length(time) - 1
let final_gap = abs(v(wv3)[last] - in_base) / @VWIRE_SWING@
echo "@ID@_final_gap = $&final_gap"
if final_gap le @SETTLE_SHARE@
  meas tran in_far @FAR@ v(wv3) from=@TA@
  meas tran out_base find v(outv) at=@TA@
  meas tran out_far @FAR@ v(outv) from=@TA@
  let glitch_in = (in_far - in_base) * @SIGN@
  let glitch_out = (out_far - out_base) * @SIGN@
  echo "@ID@_glitch_in = $&glitch_in"
  echo "@ID@_glitch_out = $&glitch_out"
end
*@end
