* NAND3xp33_ASAP7_75t_R at @CORNER@ settling from 0 V with A=B=C=0
* Every node starts at 0 V (uic, no operating point), so the stack nodes start
* away from their DC values. The run is long enough for them to settle, and the
* current of every source is printed at 1 ns and at checkpoints up to the end.

.include "@MODELS@"
.include "cell.sp"
.temp @TEMP@
* Trapezoidal integration rings without damping after a uic start, because ideal
* sources meet capacitors at 0 V. Gear damps the ringing.
.option method=gear

.param vdd=@VDD@
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 0
vb b 0 0
vc c 0 0
xcell @PORTS@ NAND3xp33_ASAP7_75t_R

.control
tran 1e-11 @TSTOP@ 0 @TMAX@ uic
echo "point settle"
@PRINTS@
quit
.endc
.end
