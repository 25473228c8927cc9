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

* C2, 5.16 pF per side: 0.3 pF of parasitics and 4.87 pF grounded
* Every capacitor is grounded, because the whole of C2 then sets the CMFB loop's dominant pole.
* With a floating share the coupled common-mode loops kept a 3.6 MHz limit cycle at the crossings.
* phase lead in series with C2, 29 Ohm per side
* R C of 130 ps at typical cancels most of the OTAs' excess phase (148 ps at the trimmed
* code), which would otherwise peak the passband. Nodes 1 and 5 have none, so these carry more.
xleadp outp leadp vss rppd w=10u l=0.85u
xleadn outn leadn vss rppd w=10u l=0.85u
xgp leadp vss cap_cmim w=56.93u l=56.93u m=1
xgn leadn vss cap_cmim w=56.93u l=56.93u m=1

* estimated wire load
cwirep outp vss 30f
cwiren outn vss 30f
.ends integrator2
