* PRONG arc session: @CELL@ at @CORNER@
* Filled by `prong characterise` into build/runs/@CORNER@/@CELL@/arc.sp.
* Every value swept below is a .param, changed with alterparam and reset.

.include "@MODELS@"
.include "cell.sp"
.option klu abstol=1e-9
.temp @TEMP@

.param vdd=@VDD@ slew=5e-12 load=1e-15 tstart=@TSTART@
@LEVEL_PARAMS@

vvdd vdd 0 {vdd}
vvss vss 0 0
@INPUT_SOURCES@
xcell @PORTS@ @CELL@
@LOADS@

.control
option noinit
set stepfactor = @STEP_FACTOR@
@BLOCKS@
quit
.endc
.end

*@block
* block @BLOCK@: @PIN@ @INPUT_EDGE@ to @OUTPUT@ @OUTPUT_EDGE@ with @WHEN@
@ALTERS@
set rowt = 0
set rowd = 0
foreach i @SLEW_INDEXES@
  set prevt = $rowt
  set prevd = $rowd
  foreach j @LOAD_INDEXES@
    setplot const
    compose slews values @SLEWS@
    compose loads values @LOADS_F@
    let slewnow = slews[$i]
    let loadnow = loads[$j]
    alterparam slew = $&slewnow
    alterparam load = $&loadnow
    reset
    * step: a tenth of the smaller of the input slew and the expected output transition, at most 2 ps
    let expect = slewnow
    if $prevt > 0
      if $prevt < expect
        let expect = $prevt
      end
    end
    let step = expect / 10 * $stepfactor
    if step > 2e-12
      let step = 2e-12
    end
    let tstop = @TSTART@ + 1.4 * slewnow + 3 * ($prevd + $prevt) + 20e-12
    let tries = 0
    let settled = 0
    echo "point @BLOCK@[$i,$j]"
    while settled = 0
      tran $&step $&tstop 0 $&step
      let vend = v(@OUT@)[length(v(@OUT@)) - 1]
      if @SETTLED@
        let settled = 1
      else
        destroy all
        let tries = tries + 1
        let tstop = tstop * 2
        if tries > 2
          let settled = 2
        end
      end
    end
    if settled = 1
      meas tran delay trig v(@PIN@) val=@VIN@ @IN_DIR@=1 targ v(@OUT@) val=@VOUT@ @OUT_DIR@=1
      meas tran slew trig v(@OUT@) val=@VSLEW_FROM@ @OUT_DIR@=1 targ v(@OUT@) val=@VSLEW_TO@ @OUT_DIR@=1
      echo "@BLOCK@_delay[$i,$j] = $&delay"
      echo "@BLOCK@_slew[$i,$j] = $&slew"
      echo "@BLOCK@_step[$i,$j] = $&step"
      set prevt = $&slew
      set prevd = $&delay
      if $j = @FIRST_LOAD@
        set rowt = $&slew
        set rowd = $&delay
      end
      destroy all
    else
      echo "Error: @BLOCK@[$i,$j] output not settled after two doublings of the stop time"
    end
  end
end
*@end
