vcm reference at the bias core's current, powered up

* Apply supplies and hold power-down off
vdda vdda 0 {vdd}
vpd pd 0 0
vpd_b pd_b 0 {vdd}

* Bias the vbn diode as the bias core does, 46 uA at code 16 through its own device and rppd unit
ibias vdda vbn 46u
xdiode vbn vbn vbn_source 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xsource vbn_source 0 0 rppd w=1e-6 l=9e-6 m=1 b=0

xref vcm vbn pd pd_b vdda 0 vcm_ref

* Settle from the operating point
.options method=gear reltol=1e-4
.tran 10n 5u
.meas tran vbn_v find v(vbn) at=5u
.meas tran vcm_v find v(vcm) at=5u
.end
