* Fourth integrator

.subckt integrator4 ap an bp bn outp outn vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 pd pd_b vdda vss

* from node 3, twice
* Node 5 runs at twice the ladder's voltage, so node 4 is scaled by two as well.
xforward1 ap an outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota
xforward2 ap an outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

* from node 5, inverted
xfeedback bn bp outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

xcmfb outp outn vcm vcmfb vbn vbpc pd pd_b vdda vss cmfb

* C4, 9.89 pF per side: 0.3 pF of parasitics and 9.59 pF grounded
* Every capacitor is grounded, because the whole of C4 then sets the CMFB loop's dominant pole.
* With a floating share the coupled common-mode loops kept a 3.6 MHz limit cycle at the crossings.
* phase lead in series with C4, 9.4 Ohm per side
* R C of 90 ps offsets most of the OTAs' excess phase, about 100 ps below code 16 and 40 ps
* above at typical, which would otherwise peak the passband. Nodes 1 and 5 have none.
xleadp outp leadp vss rppd w=40u l=1.18u
xleadn outn leadn vss rppd w=40u l=1.18u
xgp leadp vss cap_cmim w=79.95u l=79.95u m=1
xgn leadn vss cap_cmim w=79.95u l=79.95u m=1

* estimated wire load
cwirep outp vss 40f
cwiren outn vss 40f
.ends integrator4
