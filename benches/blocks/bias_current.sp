bias core current at code 16, read through its test copy

* Ramp the supply in 1 us and hold power-down off
vdda vdda 0 pwl(0 0 1u {vdd})
vpd pd 0 0
vpd_b pd_b 0 {vdd}

* Set code 16
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrimb4 trimb4 0 0
vtrimb3 trimb3 0 {vdd}
vtrimb2 trimb2 0 {vdd}
vtrimb1 trimb1 0 {vdd}
vtrimb0 trimb0 0 {vdd}

* Hold the test copy at 1.0 V, as the tester holds the bus
vtest itest 0 1.0

xbias trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vbn vbnc vbpc itest pd pd_b vdda 0 bias

* Start from zero, so that the start-up device must bring the core up
.options method=gear reltol=1e-4
.tran 10n 5u uic
.meas tran itest_a find i(vtest) at=5u
.meas tran itest_ua param='1e6 * itest_a'
.meas tran vbn_v find v(vbn) at=5u
.end
