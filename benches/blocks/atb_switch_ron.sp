test gate on resistance across the bus range

* Apply supplies and enable the gate
vdda vdda 0 {vdd}
ven en 0 {vdd}
ven_b en_b 0 0

* Hold one side and feed 10 uA into the other
vside b 0 1.65
itest 0 a 10u
xgate a b en en_b vdda 0 atb_switch

* Sweep the held side from 0.3 V to 0.3 V below the supply
.dc vside 0.3 {vdd - 0.3} 0.05
.meas dc ron_max_ohm max par('(v(a) - v(b)) / 10u')
.meas dc ron_min_ohm min par('(v(a) - v(b)) / 10u')
.end
