* Fourth integrator

.subckt integrator4 ap an bp bn outp outn vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss

* from node 3, twice
* Node 5 runs at twice the ladder's voltage, so node 4 is scaled by two as well.
xforward1 ap an outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota
xforward2 ap an outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

* from node 5, inverted
xfeedback bn bp outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

xcmfb outp outn vcm vcmfb vbn vbpc vdda vss cmfb

* C4, 10.30 pF per side: 0.3 pF of parasitics, 3 pF grounded and a 3.5 pF crossed floating pair
* The grounded share sets the CMFB loop's dominant pole. With every capacitor floating the
* five loops, coupled through the OTAs' input common mode, oscillated near 9 MHz.
xgp outp vss cap_cmim w=44.7u l=44.7u m=1
xgn outn vss cap_cmim w=44.7u l=44.7u m=1
xcp outp outn cap_cmim w=34.2u l=34.2u m=1
xcn outn outp cap_cmim w=34.2u l=34.2u m=1

* estimated wire load
cwirep outp vss 40f
cwiren outn vss 40f
.ends integrator4
