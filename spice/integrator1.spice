* First integrator

.subckt integrator1 inp inn fbp fbn outp outn vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss

* input transconductor
xin inp inn outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

* source termination, reads its own node inverted
xterm outn outp outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

* feedback from node 2, inverted
xfeedback fbn fbp outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

xcmfb outp outn vcm vcmfb vbn vbpc vdda vss cmfb

* C1, 1.89 pF per side: 1.02 pF grounded in 8.25 um unit MIMs, the rest the drawn wiring and devices
* The extracted node 1 carried 0.87 pF besides its MIMs, so the schematic alone is light by that much.
* Every capacitor is grounded, because the whole of C1 then sets the CMFB loop's dominant pole.
* With part of it floating this loop had 52 degrees at the fast corner.
xgp outp vss cap_cmim w=8.25u l=8.25u m=10
xgn outn vss cap_cmim w=8.25u l=8.25u m=10
.ends integrator1
