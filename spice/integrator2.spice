* Second integrator

.subckt integrator2 ap an bp bn outp outn vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss

* from node 1
xforward ap an outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

* from node 3, inverted
xfeedback bn bp outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

xcmfb outp outn vcm vcmfb vbn vbpc vdda vss cmfb

* C2, 5.15 pF per side: 0.3 pF of parasitics, 2 pF grounded and a 1.43 pF crossed floating pair
* The grounded share sets the CMFB loop's dominant pole. With every capacitor floating the
* five loops, coupled through the OTAs' input common mode, oscillated near 9 MHz.
xgp outp vss cap_cmim w=36.5u l=36.5u m=1
xgn outn vss cap_cmim w=36.5u l=36.5u m=1
xcp outp outn cap_cmim w=21.8u l=21.8u m=1
xcn outn outp cap_cmim w=21.8u l=21.8u m=1

* estimated wire load
cwirep outp vss 30f
cwiren outn vss 30f
.ends integrator2
