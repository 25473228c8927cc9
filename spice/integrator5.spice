* Output integrator

.subckt integrator5 ap an outp outn vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 pd pd_b vdda vss

* from node 4, twice
xforward1 ap an outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota
xforward2 ap an outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

* load termination, reads its own node inverted
* Its loads take vcmfb through a 3 MHz low-pass (ten rppd units, 100 kOhm, as in integrator1), so
* only two thirds of the node's load gm and gate load are in the CMFB loop at its crossover. With all
* three, node 5 rang at 31 MHz at slow.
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

xcmfb outp outn vcm vcmfb vbn vbpc pd pd_b vdda vss cmfb

* C5, 1.89 pF per side: the 1 pF next stage, 0.3 pF of parasitics and 0.59 pF grounded
* The share is grounded rather than floating, because it then adds to the CMFB loop's dominant pole.
xgp outp vss cap_cmim w=19.85u l=19.85u m=1
xgn outn vss cap_cmim w=19.85u l=19.85u m=1

* estimated wire load to the output pins
cwirep outp vss 50f
cwiren outn vss 50f
.ends integrator5
