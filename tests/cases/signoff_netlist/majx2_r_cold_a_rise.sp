* MAJx2_ASAP7_75t_R at tt_cold, A rise to Y rise with B=1 and C=0

.include "@MODELS@"
.include "cell.sp"
.temp -40
* The default abstol of 1 pA stops this transient at -40 C with a time step too small,
* so the current tolerance is 1 nA, as in PRONG's own timing decks.
.option abstol=1e-9

vvdd vdd 0 0.7
vvss vss 0 0
xcell vss vdd a b c y MAJx2_ASAP7_75t_R
vb b 0 0.7
vc c 0 0

* Library's PreDriver20.5 rise waveform at 40 ps slew, 20 ps after the start
va a 0 pwl(0 0 20p 0 23p 0.021 25p 0.07 26.75p 0.1111208 28.75p 0.1548897
+ 30.75p 0.1955618 32.75p 0.2334591 34.75p 0.26887 37p 0.3060561 41.5p 0.3732421
+ 44p 0.407071 46.5p 0.4388048 52p 0.5025181 58p 0.5645885 65p 0.63
+ 69.75p 0.6712881 73.25p 0.7)

* Load of the fourth table column
cload y 0 11.52f

.tran 0.1p 400p
.meas tran delay trig v(a) val=0.35 rise=1 targ v(y) val=0.35 rise=1
.meas tran transition trig v(y) val=0.07 rise=1 targ v(y) val=0.63 rise=1
.end
