* PRONG leakage session: @CELL@ at @CORNER@, solver rung @RUNG@
* Filled by `prong characterise` into build/runs/@CORNER@/@CELL@/leakage_@RUNG@.sp.
* Each input vector is solved at its DC operating point; every source current
* and every output level is printed so that the rung's answer can be checked.
* A temperature sweep reaches the corner from 25 C; its last point is read.

.include "@MODELS@"
.include "cell.sp"
@OPTIONS@
.temp @TEMP@

.param vdd=@VDD@
@LEVEL_PARAMS@

vvdd vdd 0 {vdd}
vvss vss 0 0
@INPUT_SOURCES@
xcell @PORTS@ @CELL@

.control
@BLOCKS@
quit
.endc
.end

*@block
* vector @BLOCK@: @WHEN@
@ALTERS@
reset
echo "point @BLOCK@"
@ANALYSIS@
@PRINTS@
destroy all
*@end
