* Output integrator

.subckt integrator5 ap an outp outn vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss

* from node 4, twice
xforward1 ap an outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota
xforward2 ap an outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

* load termination, reads its own node inverted
* Its loads take vcmfb through a 2 MHz low-pass, so only two thirds of the node's load gm and gate
* load are in the CMFB loop at its crossover. With all three, node 5 rang at 31 MHz at slow.
xslow vcmfb vcmfb_slow vss rhigh w=0.5u l=37u
xterm outn outp outp outn vcmfb_slow vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota

xcmfb outp outn vcm vcmfb vbn vbpc vdda vss cmfb

* C5, 1.89 pF per side: the 1 pF next stage, 0.3 pF of parasitics and 0.59 pF grounded
* The share is grounded rather than floating, because it then adds to the CMFB loop's dominant pole.
xgp outp vss cap_cmim w=19.85u l=19.85u m=1
xgn outn vss cap_cmim w=19.85u l=19.85u m=1

* estimated wire load to the output pins
cwirep outp vss 50f
cwiren outn vss 50f
.ends integrator5
