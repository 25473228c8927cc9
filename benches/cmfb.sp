* CMFB loop gains, node common modes and common-mode steps
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/idle.inc
.options method=gear reltol=1e-4

* step sources

.control
op
* common-mode errors

tran 0.5n @stop@ 0 1n
* step data

* tian control
.endc
.end
