* integrator1 between its bias and the next node

* Bias and common-mode reference
xbias trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vbn vbnc vbpc itest 0 vdda vdda 0 bias
xvcm vcm vbn 0 vdda vdda 0 vcm_ref

* Code 16 at vddl levels through 1 kOhm into the level shifters
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0
edrive4 drive4 0 vddl 0 {bit4}
edrive3 drive3 0 vddl 0 {bit3}
edrive2 drive2 0 vddl 0 {bit2}
edrive1 drive1 0 vddl 0 {bit1}
edrive0 drive0 0 vddl 0 {bit0}
edrive_b4 drive_b4 0 vddl 0 {1-bit4}
edrive_b3 drive_b3 0 vddl 0 {1-bit3}
edrive_b2 drive_b2 0 vddl 0 {1-bit2}
edrive_b1 drive_b1 0 vddl 0 {1-bit1}
edrive_b0 drive_b0 0 vddl 0 {1-bit0}
rdrive4 drive4 in4 1k
rdrive3 drive3 in3 1k
rdrive2 drive2 in2 1k
rdrive1 drive1 in1 1k
rdrive0 drive0 in0 1k
rdrive_b4 drive_b4 in_b4 1k
rdrive_b3 drive_b3 in_b3 1k
rdrive_b2 drive_b2 in_b2 1k
rdrive_b1 drive_b1 in_b1 1k
rdrive_b0 drive_b0 in_b0 1k
xshift4 in4 in_b4 trim4 trimb4 vddl vdda 0 level_shifter
xshift3 in3 in_b3 trim3 trimb3 vddl vdda 0 level_shifter
xshift2 in2 in_b2 trim2 trimb2 vddl vdda 0 level_shifter
xshift1 in1 in_b1 trim1 trimb1 vddl vdda 0 level_shifter
xshift0 in0 in_b0 trim0 trimb0 vddl vdda 0 level_shifter

* Drive the input from a stage centred on vcm, 200 Ohm per side, and hold node 2 at rest
ecentre centre 0 vcm 0 1
vinp sp centre dc 0 ac 0.5
vinn sn centre dc 0 ac 0.5 180
rsourcep sp inp 200
rsourcen sn inn 200

xdut inp inn centre centre outp outn vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 0 vdda vdda 0 integrator1

* Load node 1 with the next node, its own neighbour held at rest
xnext outp outn centre centre next_p next_n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 0 vdda vdda 0 integrator2
