* NAND2xp33_ASAP7_75t_R at tt: A and B both fall, B 40 ps after A, 20 ps input slew, 2.88 fF
* Either input alone raises Y, so the delay runs from A's crossing, the earlier one. Timed
* from B's instead it would be about 40 ps shorter.

.include "@MODELS@"
.include "cell.sp"
.temp 25
.option abstol=1e-9

vvdd vdd 0 0.7
vvss vss 0 0
xcell vss vdd a b y NAND2xp33_ASAP7_75t_R

* The library's falling driver waveform at 20 ps slew (10 % to 90 % in 20 ps), A from 10 ps
* and B from 50 ps, so their 50 % crossings lie 40 ps apart
va a 0 pwl(0p 0.7 10p 0.7 11.5p 0.679 12.5p 0.63 13.375p 0.588879 14.375p 0.54511
+ 15.375p 0.504438 16.375p 0.466541 17.375p 0.43113 18.5p 0.393944 20.75p 0.326758 22p 0.292929
+ 23.25p 0.261195 26p 0.197482 29p 0.135411 32.5p 0.07 34.875p 0.0287119 36.625p 0)
vb b 0 pwl(0p 0.7 50p 0.7 51.5p 0.679 52.5p 0.63 53.375p 0.588879 54.375p 0.54511
+ 55.375p 0.504438 56.375p 0.466541 57.375p 0.43113 58.5p 0.393944 60.75p 0.326758 62p 0.292929
+ 63.25p 0.261195 66p 0.197482 69p 0.135411 72.5p 0.07 74.875p 0.0287119 76.625p 0)

* The middle load of the pin's grid
cload y 0 2.88f

.tran 0.05p 400p
.meas tran delay trig v(a) val=0.35 fall=1 targ v(y) val=0.35 rise=1
.meas tran transition trig v(y) val=0.07 rise=1 targ v(y) val=0.63 rise=1
.end
