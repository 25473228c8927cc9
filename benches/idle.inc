* Steady supplies and a register at reset

vdda vdda 0 dc {vdd} ac {supply_ac}
vddl vddl 0 {vddl}
vsel5 sel_drive5 0 0
vsel4 sel_drive4 0 0
vsel3 sel_drive3 0 0
vsel2 sel_drive2 0 0
vsel1 sel_drive1 0 0
vsel0 sel_drive0 0 0

* Start every node near VCM
* Without it Newton, gmin and source stepping all fail on the nested CMFB loops. Decks whose
* supplies ramp from 0 V leave it out, because their first point has every node near 0 V.
.nodeset v(outp)=1.7 v(outn)=1.7 v(xdut.n1p)=1.7 v(xdut.n1n)=1.7 v(xdut.n2p)=1.7 v(xdut.n2n)=1.7
+ v(xdut.n3p)=1.7 v(xdut.n3n)=1.7 v(xdut.n4p)=1.7 v(xdut.n4n)=1.7
