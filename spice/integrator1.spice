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

* C1, 1.97 pF per side: 0.3 pF of parasitics, 1 pF grounded and a 0.33 pF crossed floating pair
* The grounded share sets the CMFB loop's dominant pole. With every capacitor floating the
* five loops, coupled through the OTAs' input common mode, oscillated near 9 MHz.
* Every part is made of 10.5 um unit MIMs, as drawn.
xgp outp vss cap_cmim w=10.5u l=10.5u m=6
xgn outn vss cap_cmim w=10.5u l=10.5u m=6
xcp outp outn cap_cmim w=10.5u l=10.5u m=1
xcn outn outp cap_cmim w=10.5u l=10.5u m=1
.ends integrator1
