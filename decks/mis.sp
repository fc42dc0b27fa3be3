* PRONG multi-input switching session: @CELL@ at @CORNER@
* Filled by `prong mis` into build/mis/@CORNER@/@CELL@/@DECK@.
* Two inputs switch in each point, each from its own start time; every value swept is a
* .param, changed with alterparam and reset.

.include "@MODELS@"
.include "cell.sp"
@OPTIONS@
.temp @TEMP@

.param vdd=@VDD@ slew=5e-12 load=@LOAD@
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
* block @BLOCK@: @PAIR@
@ALTERS@
setplot const
* per point: the common slew, the two start times, the time step, the stop time and the end
* of the later input edge; a trailing 0 keeps a one-point list a vector
compose slews values @SLEWS@ 0
compose starts1 values @STARTS1@ 0
compose starts2 values @STARTS2@ 0
compose steps values @STEPS@ 0
compose stops values @STOPS@ 0
compose inends values @INENDS@ 0
foreach k @POINTS@
  setplot const
  let slewnow = slews[$k]
  let start1 = starts1[$k]
  let start2 = starts2[$k]
  let step = steps[$k]
  let tstop = stops[$k]
  let inend = inends[$k]
  alterparam slew = $&slewnow
  alterparam t_@P1@ = $&start1
  alterparam t_@P2@ = $&start2
  reset
  echo "point @BLOCK@[$k]"
  * the run ends once both input edges are over and the output has passed 99 % of its swing
  stop when v(@OUT@) @SETTLE_CONDITION@ when time > $&inend
  tran $&step $&tstop 0 $&step
  delete all
  let last = length(time) - 1
  let vend = v(@OUT@)[last]
  let settled = 0
  if @SETTLED@
    let settled = 1
  end
  if settled = 1
    * each input's crossing, the output's last crossing in its final direction, and its
    * transition between the first crossings of the slew thresholds, as the arc session
    * measures it: the later input's edge can kick the output back over the far threshold
    * just after it passed, and a last crossing would then jump with the skew
    meas tran tin1 when v(@P1@)=@VIN1@ @DIR1@=1
    meas tran tin2 when v(@P2@)=@VIN2@ @DIR2@=1
    meas tran tout when v(@OUT@)=@VOUT@ @OUT_DIR@=last
    meas tran slew trig v(@OUT@) val=@VSLEW_FROM@ @OUT_DIR@=1 targ v(@OUT@) val=@VSLEW_TO@ @OUT_DIR@=1
    echo "@BLOCK@_tin1[$k] = $&tin1"
    echo "@BLOCK@_tin2[$k] = $&tin2"
    echo "@BLOCK@_tout[$k] = $&tout"
    echo "@BLOCK@_slew[$k] = $&slew"
    destroy all
  else
    echo "Error: @BLOCK@[$k] output not past 99 % of its swing at the stop time"
    destroy all
  end
end
*@end
