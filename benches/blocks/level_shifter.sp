level shifter with its test gate, one pulse at vddl levels

* Apply supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0

* Drive through kit cells, 1 ns edges
vdrive drive 0 pwl(0 0 20n 0 21n {vddl} 220n {vddl} 221n 0)
xinv_first in_b drive vddl vss sg13g2_inv_1
xinv_second in in_b vddl vss sg13g2_inv_1

* Load the shifter with its transmission gate and 50 fF of wire per output
xshift in in_b out out_b vddl vdda vss level_shifter
cwire_out out 0 50f
cwire_out_b out_b 0 50f
xgate node bus out out_b vdda vss atb_switch
vnode node 0 1.7
cbus bus 0 2p

* Ramp vdda in 1 us with vddl absent, which leaves both inputs at 0
vdda_late vdda_late 0 pwl(0 0 1u {vdd})
xshift_late vss vss out_late out_b_late vss vdda_late vss level_shifter
cwire_late out_late 0 50f
cwire_late_b out_b_late 0 50f

* Lose vddl at 1.5 us with the output high
vdda_lost vdda_lost 0 {vdd}
vddl_lost vddl_lost 0 pwl(0 {vddl} 1.5u {vddl} 1.6u 0)
xinv_lost in_b_lost vddl_lost vddl_lost vss sg13g2_inv_1
xbuf_lost in_lost in_b_lost vddl_lost vss sg13g2_inv_1
xshift_lost in_lost in_b_lost out_lost out_b_lost vddl_lost vdda_lost vss level_shifter
cwire_lost out_lost 0 50f
cwire_lost_b out_b_lost 0 50f

* Run 3 us, the pulse within the first 400 ns
.options method=gear reltol=1e-4
.tran 20p 3u

* Measure delay from the shifter input to each output
.meas tran delay_rise trig v(in) val={vddl/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran delay_fall trig v(in) val={vddl/2} fall=1 targ v(out) val={vdd/2} fall=1
.meas tran delay_rise_b trig v(in) val={vddl/2} rise=1 targ v(out_b) val={vdd/2} fall=1
.meas tran delay_fall_b trig v(in) val={vddl/2} fall=1 targ v(out_b) val={vdd/2} rise=1

* Measure static current from vdda in both states
.meas tran idd_high avg i(vdda) from=150n to=210n
.meas tran idd_low avg i(vdda) from=330n to=390n

* Read settled output levels
.meas tran out_high_v find v(out) at=200n
.meas tran out_low_v find v(out) at=390n
.meas tran out_b_low_v find v(out_b) at=200n
.meas tran out_b_high_v find v(out_b) at=390n

* Read both rests without vddl and the current drawn after the loss
.meas tran late_out_max_v max v(out_late) from=0 to=3u
.meas tran late_out_b_drop_max_v max par('v(vdda_late) - v(out_b_late)') from=1u to=3u
.meas tran lost_out_v find v(out_lost) at=3u
.meas tran lost_out_b_v find v(out_b_lost) at=3u
.meas tran held_out_v find v(out_lost) at=1.4u
.meas tran idd_lost avg i(vdda_lost) from=2.5u to=3u
.meas tran idd_lost_na param='1e9*abs(idd_lost)'

* Report the worst delay in ns and the static current in uA
.meas tran delay_max_ns param='1e9*max(max(delay_rise, delay_fall), max(delay_rise_b, delay_fall_b))'
.meas tran idd_static_ua param='1e6*max(abs(idd_high), abs(idd_low))'
.end
