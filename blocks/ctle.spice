* Two-stage CTLE
.subckt ctle inp inn outp outn vbn vdd vss

XS1 inp inn midp midn vbn vdd vss ctle_stage
XS2 midp midn outp outn vbn vdd vss ctle_stage

* estimated wire loads, stage to stage
Cw_midp midp vss 5f
Cw_midn midn vss 5f

* estimated wire loads, route to the four slicers
Cw_outp outp vss 20f
Cw_outn outn vss 20f
.ends
