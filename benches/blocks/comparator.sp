comparator offset and decision time, clocked through a level shifter
.param vcm_in=1.7 step=1m span=4m

* Apply supplies, the comparator on its own vdda source
vdda vdda 0 {vdd}
vdda_cmp vdda_cmp 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0

* Clock at vddl levels through kit cells, 50 ns period for 16 us, then one 25 ns pulse every 2 us
* The preamplifier's tail node sinks toward vcm during a long reset, so the decision time is taken
* after 2 us of reset, as between the tuner's trials.
vfast fast 0 pulse(0 {vddl} 25n 1n 1n 24n 50n 320)
vslow slow 0 pulse(0 {vddl} 16.4u 1n 1n 24n 2u 4)
bclock drive 0 v = time < 16u ? v(fast) : v(slow)
xinv_first clock_b drive vddl vss sg13g2_inv_1
xinv_second clock clock_b vddl vss sg13g2_inv_1
xshift clock clock_b clk clk_b vddl vdda vss level_shifter

* Ramp the input up and down over 8 us each, then toggle it by one step at each slow pulse
vramp ramp 0 pwl(0 {-span} 8u {span} 16u {-span})
vsquare square 0 pulse({-step} {step} 16.3u 1n 1n 1.999u 4u)
bdiff diff 0 v = time < 16u ? v(ramp) : v(square)
binp inp 0 v = {vcm_in} + v(diff) / 2
binn inn 0 v = {vcm_in} - v(diff) / 2

xdut inp inn clk clk_b out vdda_cmp vddl vss comparator

* Load the output with a kit gate and its wire
xload out_b out vddl vss sg13g2_inv_1
cwire out 0 10f

.options method=gear reltol=1e-4
.save v(clk) v(out) v(diff) i(vdda_cmp) i(vddl)
.tran 20p 23u 0 0.2n

* Read the input where the output turns on the way up and the way down
* The held state is unknown until the first decision, which can take 100 ns from the operating point at slow_cold, so the search starts at 1 us.
.meas tran offset_up find v(diff) when v(out)={vddl/2} rise=1 td=1u
.meas tran offset_down find v(diff) when v(out)={vddl/2} fall=1 td=1u
.meas tran offset_mv param='500*(offset_up + offset_down)'
.meas tran offset_abs_mv param='abs(offset_mv)'
.meas tran hysteresis_mv param='1000*(offset_up - offset_down)'

* Measure the decision time from the comparator clock at one step of overdrive
* A sample whose offset exceeds the step gives no decision time.
.meas tran decide_rise trig v(clk) val={vdd/2} rise=1 td=20.3u targ v(out) val={vddl/2} rise=1 td=20.3u
.meas tran decide_fall trig v(clk) val={vdd/2} rise=1 td=22.3u targ v(out) val={vddl/2} fall=1 td=22.3u
.meas tran decision_ns param='1e9*max(decide_rise, decide_fall)'

* Measure the comparator's current clocked at 20 MHz and held in reset
.meas tran idd_clocked avg i(vdda_cmp) from=0.5u to=7.5u
.meas tran idd_reset avg i(vdda_cmp) from=22.6u to=23u
.meas tran current_clocked_ua param='-1e6*idd_clocked'
.meas tran current_reset_na param='-1e9*idd_reset'
.end
