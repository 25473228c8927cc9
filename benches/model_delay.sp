* Group delay at one trim code
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/idle.inc
.param input_ac=1
.options method=gear reltol=1e-4

.control
ac dec 40 1e5 1e8
* delay measurement
.endc
.end
