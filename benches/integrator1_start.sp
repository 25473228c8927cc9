integrator1 alone: start-up for an operating-point hint
.include $ROOT/benches/integrator1.inc

* Ramp both supplies from 0 V
vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})

.options method=gear reltol=1e-4
.control
tran 5n 3u 0 10n
wrnodev @hint_out@
.endc
.end
