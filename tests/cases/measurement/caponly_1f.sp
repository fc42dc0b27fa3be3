* Plain 1 fF capacitor on input A, with a resistor giving output Y a DC path
.subckt CAPONLY VSS VDD A Y
c1 A VSS 1f
r1 Y VSS 1k
.ends CAPONLY
