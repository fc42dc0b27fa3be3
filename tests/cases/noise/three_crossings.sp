* Receiver output that crosses its threshold three times
* The victim input rises through 0.35 V at 110 ps. The output rises through 0.35 V at 150 ps,
* is pulled back through it at 170 ps and rises through it for good at 200 ps, so the study
* delay is 90 ps and the point has three crossings. The test puts the study's own measure
* statements in place of the MEASURES line.

vinv inv 0 pwl(0 0 100p 0 120p 0.7)
voutv outv 0 pwl(0 0 140p 0 160p 0.7 165p 0.7 175p 0 190p 0 210p 0.7)

.control
option noinit
echo "point t0"
tran 1p 400p 0 1p
MEASURES
quit
.endc
.end
