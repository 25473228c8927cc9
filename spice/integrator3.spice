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
* phase lead in series with C3, 23 Ohm per side
* R C of 130 ps at typical cancels most of the OTAs' excess phase (148 ps at the trimmed
* code), which would otherwise peak the passband. Nodes 1 and 5 have none, so these carry more.
xleadp outp leadp vss rppd w=20u l=1.5u
xleadn outn leadn vss rppd w=20u l=1.5u
xgp leadp vss cap_cmim w=63.59u l=63.59u m=1
xgn leadn vss cap_cmim w=63.59u l=63.59u m=1

* estimated wire load
cwirep outp vss 30f
cwiren outn vss 30f
.ends integrator3
