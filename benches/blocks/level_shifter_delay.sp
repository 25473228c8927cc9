level shifter delay and swing with ideal vddl drive

* Apply supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* Drive both inputs with one pulse at vddl levels, 1 ns edges
vin in 0 pwl(0 0 20n 0 21n {vddl} 220n {vddl} 221n 0)
vin_b in_b 0 pwl(0 {vddl} 20n {vddl} 21n 0 220n 0 221n {vddl})

* Load each output with 50 fF of wire
xshift in in_b out out_b vddl vdda 0 level_shifter
cwire_out out 0 50f
cwire_out_b out_b 0 50f

.options method=gear reltol=1e-4
.tran 20p 400n

* Measure delay from the input to each output edge
.meas tran delay_rise trig v(in) val={vddl/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran delay_fall trig v(in) val={vddl/2} fall=1 targ v(out) val={vdd/2} fall=1
.meas tran delay_rise_b trig v(in) val={vddl/2} rise=1 targ v(out_b) val={vdd/2} fall=1
.meas tran delay_fall_b trig v(in) val={vddl/2} fall=1 targ v(out_b) val={vdd/2} rise=1
.meas tran delay_max_ns param='1e9*max(max(delay_rise, delay_fall), max(delay_rise_b, delay_fall_b))'
.end
