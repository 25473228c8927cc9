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

* C1, 1.97 pF per side: 0.3 pF of parasitics and 1.67 pF grounded, in 10.5 um unit MIMs as drawn
* Every capacitor is grounded, because the whole of C1 then sets the CMFB loop's dominant pole.
* With part of it floating this loop had 52 degrees at the fast corner.
xgp outp vss cap_cmim w=10.5u l=10.5u m=10
xgn outn vss cap_cmim w=10.5u l=10.5u m=10
.ends integrator1
