* Output integrator

.subckt integrator5 ap an outp outn vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss

* from node 4, twice
xforward1 ap an outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota
xforward2 ap an outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

* load termination, reads its own node inverted
xterm outn outp outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

xcmfb outp outn vcm vcmfb vbn vbpc vdda vss cmfb

* C5, 1.97 pF per side: the 1 pF next stage, 0.3 pF of parasitics and a 0.33 pF crossed floating pair
xcp outp outn cap_cmim w=10.5u l=10.5u m=1
xcn outn outp cap_cmim w=10.5u l=10.5u m=1

* estimated wire load to the output pins
cwirep outp vss 50f
cwiren outn vss 50f
.ends integrator5
