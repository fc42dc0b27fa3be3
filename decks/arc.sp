* PRONG arc session: @CELL@ at @CORNER@
* Filled by `prong characterise` into build/runs/@CORNER@/@CELL@/arc.sp.
* Every value swept below is a .param, changed with alterparam and reset.

.include "@MODELS@"
.include "cell.sp"
@OPTIONS@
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
set rowl = 0
setplot const
* a trailing 0 keeps a one-point grid a vector, which ngspice can index
compose slews values @SLEWS@ 0
compose loads values @LOADS_F@ 0
foreach i @SLEW_INDEXES@
  set prevt = $rowt
  set prevd = $rowd
  set prevl = $rowl
  foreach j @LOAD_INDEXES@
    setplot const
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
    let step = expect / 10
    if step > 2e-12
      let step = 2e-12
    end
    let step = step * $stepfactor
    * stop: four times the neighbour's delay and transition, scaled up by the load where it
    * was lighter; the run ends once the input edge is over and the output has passed 99 %
    * of its swing, so the supply charge holds the whole edge
    let ratio = 1
    let guess = $prevd + $prevt
    if $prevl > 0
      if loadnow > $prevl
        let ratio = loadnow / $prevl
      end
    else
      * no neighbour yet: 50 ps per fF of load stands in for its delay and transition
      let guess = 5e4 * loadnow
    end
    let tstop = 4 * (@TSTART@ + 1.4 * slewnow + 3 * guess * ratio + 20e-12)
    let inend = @TSTART@ + @EDGE_END@ * slewnow
    echo "point @BLOCK@[$i,$j]"
    stop when v(@OUT@) @SETTLE_CONDITION@ when time > $&inend
    tran $&step $&tstop 0 $&step
    delete all
    let last = length(time) - 1
    let vend = v(@OUT@)[last]
    let tend = time[last]
    let settled = 0
    if @SETTLED@
      let settled = 1
    end
    if settled = 1
      meas tran delay trig v(@PIN@) val=@VIN@ @IN_DIR@=1 targ v(@OUT@) val=@VOUT@ @OUT_DIR@=1
      meas tran slew trig v(@OUT@) val=@VSLEW_FROM@ @OUT_DIR@=1 targ v(@OUT@) val=@VSLEW_TO@ @OUT_DIR@=1
      * supply charge over the edge, the leakage current before it and the output's swing
      meas tran charge integ i(vvdd) from=@TSTART@ to=$&tend
      let charge = -charge
      let leak = -i(vvdd)[0]
      let window = tend - @TSTART@
      let swing = vend - v(@OUT@)[0]
      echo "@BLOCK@_delay[$i,$j] = $&delay"
      echo "@BLOCK@_slew[$i,$j] = $&slew"
      echo "@BLOCK@_step[$i,$j] = $&step"
      echo "@BLOCK@_charge[$i,$j] = $&charge"
      echo "@BLOCK@_leak[$i,$j] = $&leak"
      echo "@BLOCK@_window[$i,$j] = $&window"
      echo "@BLOCK@_swing[$i,$j] = $&swing"
      set prevt = $&slew
      set prevd = $&delay
      set prevl = $&loadnow
      if $j = @FIRST_LOAD@
        set rowt = $&slew
        set rowd = $&delay
        set rowl = $&loadnow
      end
      destroy all
    else
      echo "Error: @BLOCK@[$i,$j] output not past 99 % of its swing at the stop time"
      destroy all
    end
  end
end
*@end
