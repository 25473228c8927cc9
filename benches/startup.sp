* Start-up from a 1 us supply ramp
.include $ROOT/benches/fixture.inc
.options method=gear reltol=1e-4

* both supplies ramp together, register held at reset
vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})
vsel5 sel_drive5 0 0
vsel4 sel_drive4 0 0
vsel3 sel_drive3 0 0
vsel2 sel_drive2 0 0
vsel1 sel_drive1 0 0
vsel0 sel_drive0 0 0

.control
save outp outn vcm xdut.n1p xdut.n1n xdut.n2p xdut.n2n xdut.n3p xdut.n3n xdut.n4p xdut.n4n @core@
tran 1n 4u 0 5n

let core = @core@
let cm1 = (v(xdut.n1p) + v(xdut.n1n)) / 2
let cm2 = (v(xdut.n2p) + v(xdut.n2n)) / 2
let cm3 = (v(xdut.n3p) + v(xdut.n3n)) / 2
let cm4 = (v(xdut.n4p) + v(xdut.n4n)) / 2
let cm5 = (v(outp) + v(outn)) / 2
let reference = v(vcm)
wrdata startup.data core reference cm1 cm2 cm3 cm4 cm5
.endc
.end
