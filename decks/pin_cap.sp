* PRONG pin capacitance session: @CELL@ at @CORNER@
* Filled by `prong characterise` into build/runs/@CORNER@/@CELL@/pin_cap.sp.
* Each input is driven by one slow edge of the driver waveform with the other
* inputs at a sensitising state; the charge drawn from its source over the edge
* and the settling after it, divided by the swing, is the pin capacitance.

.include "@MODELS@"
.include "cell.sp"
@OPTIONS@
.temp @TEMP@

.param vdd=@VDD@ slew=@SLEW@ load=@LOAD@ tstart=@TSTART@
@LEVEL_PARAMS@

vvdd vdd 0 {vdd}
vvss vss 0 0
@INPUT_SOURCES@
xcell @PORTS@ @CELL@
@LOADS@

.control
option noinit
@BLOCKS@
quit
.endc
.end

*@block
* block @BLOCK@: @PIN@ @INPUT_EDGE@ with @WHEN@
@ALTERS@
reset
echo "point @BLOCK@"
tran @STEP@ @TSTOP@ 0 @STEP@
meas tran charge integ i(v@PIN@) from=0 to=@TSTOP@
let capacitance = @SIGN@ charge / @VDD@
echo "@BLOCK@_capacitance = $&capacitance"
destroy all
*@end
