* First integrator

.subckt integrator1 inp inn fbp fbn outp outn vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 pd pd_b vdda vss

* input transconductor
xin inp inn outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

* source termination, reads its own node inverted
* Its loads take vcmfb through a 2.5 MHz low-pass (ten rppd units, 100 kOhm), so only two thirds
* of the node's load gm and gate load are in the CMFB loop at its crossover. With all three, node 1's
* common-mode step swung back 0.29 of its overshoot at slow.
xslow1 vcmfb slow1 vss rppd w=1u l=40u
xslow2 slow1 slow2 vss rppd w=1u l=40u
xslow3 slow2 slow3 vss rppd w=1u l=40u
xslow4 slow3 slow4 vss rppd w=1u l=40u
xslow5 slow4 slow5 vss rppd w=1u l=40u
xslow6 slow5 slow6 vss rppd w=1u l=40u
xslow7 slow6 slow7 vss rppd w=1u l=40u
xslow8 slow7 slow8 vss rppd w=1u l=40u
xslow9 slow8 slow9 vss rppd w=1u l=40u
xslow10 slow9 vcmfb_slow vss rppd w=1u l=40u
xterm outn outp outp outn vcmfb_slow vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

* feedback from node 2, inverted
xfeedback fbn fbp outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

xcmfb outp outn vcm vcmfb vbn vbpc pd pd_b vdda vss cmfb

* C1, 1.89 pF per side: 1.02 pF grounded in 8.25 um unit MIMs, the rest the drawn wiring and devices
* The extracted node 1 carried 0.87 pF besides its MIMs, so the schematic alone is light by that much.
* Every capacitor is grounded, because the whole of C1 then sets the CMFB loop's dominant pole.
* With part of it floating this loop had 52 degrees at the fast corner.
xgp outp vss cap_cmim w=8.25u l=8.25u m=10
xgn outn vss cap_cmim w=8.25u l=8.25u m=10
.ends integrator1
