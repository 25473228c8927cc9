* Third integrator

.subckt integrator3 ap an bp bn outp outn vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss

* from node 2
xforward ap an outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

* from node 4, inverted
xfeedback bn bp outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

xcmfb outp outn vcm vcmfb vbn vbpc vdda vss cmfb

* C3, 6.36 pF per side: 0.3 pF of parasitics and 6.08 pF grounded
* Every capacitor is grounded, because the whole of C3 then sets the CMFB loop's dominant pole.
* With a floating share the coupled common-mode loops kept a 3.6 MHz limit cycle at the crossings.
xgp outp vss cap_cmim w=63.59u l=63.59u m=1
xgn outn vss cap_cmim w=63.59u l=63.59u m=1

* estimated wire load
cwirep outp vss 30f
cwiren outn vss 30f
.ends integrator3
