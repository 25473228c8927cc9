* Start-up with vddl late
.include $ROOT/benches/fixture.inc
.options method=gear reltol=1e-4

* vdda ramps in 1 us, vddl stays at 0 until its own 1 us ramp, register held at reset
vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 @arrival@ 0 @arrived@ {vddl})
vsel5 sel_drive5 0 0
vsel4 sel_drive4 0 0
vsel3 sel_drive3 0 0
vsel2 sel_drive2 0 0
vsel1 sel_drive1 0 0
vsel0 sel_drive0 0 0

.control
save outp outn vcm xdut.n1p xdut.n1n xdut.n2p xdut.n2n xdut.n3p xdut.n3n xdut.n4p xdut.n4n @core@
save vdda atb_p atb_n
save xdut.en0 xdut.en1 xdut.en2 xdut.en3 xdut.en4 xdut.en5 xdut.enb0 xdut.enb1 xdut.enb2 xdut.enb3 xdut.enb4 xdut.enb5
save xdut.trim0 xdut.trim1 xdut.trim2 xdut.trim3 xdut.trim4 xdut.trimb0 xdut.trimb1 xdut.trimb2 xdut.trimb3 xdut.trimb4
save xdut.pd_hv xdut.pd_hv_b
tran 1n @stop@ 0 5n

let core = @core@
let cm1 = (v(xdut.n1p) + v(xdut.n1n)) / 2
let cm2 = (v(xdut.n2p) + v(xdut.n2n)) / 2
let cm3 = (v(xdut.n3p) + v(xdut.n3n)) / 2
let cm4 = (v(xdut.n4p) + v(xdut.n4n)) / 2
let cm5 = (v(outp) + v(outn)) / 2
let reference = v(vcm)
wrdata vddl_late.data core reference cm1 cm2 cm3 cm4 cm5

* Write the level shifter outputs and the bus
wrdata vddl_late_gates.data v(vdda) v(atb_p) v(atb_n)
+ v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5)
+ v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.enb4) v(xdut.enb5)
+ v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4)
+ v(xdut.trimb0) v(xdut.trimb1) v(xdut.trimb2) v(xdut.trimb3) v(xdut.trimb4)
+ v(xdut.pd_hv) v(xdut.pd_hv_b)
.endc
.end
