* Power-down and wake-up from steady supplies
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/idle.inc
.options method=gear reltol=1e-4

.control
save outp outn vcm xdut.n1p xdut.n1n xdut.n2p xdut.n2n xdut.n3p xdut.n3n xdut.n4p xdut.n4n @core@ vdda#branch vddl#branch
tran 1n @stop@ 0 5n

* settling data
let core = @core@
let cm1 = (v(xdut.n1p) + v(xdut.n1n)) / 2
let cm2 = (v(xdut.n2p) + v(xdut.n2n)) / 2
let cm3 = (v(xdut.n3p) + v(xdut.n3n)) / 2
let cm4 = (v(xdut.n4p) + v(xdut.n4n)) / 2
let cm5 = (v(outp) + v(outn)) / 2
let reference = v(vcm)
wrdata power_down.data core reference cm1 cm2 cm3 cm4 cm5

* supply currents drawn
let analog = -i(vdda)
let logic = -i(vddl)
wrdata power_down_supply.data analog logic
.endc
.end
