* CMFB loop gains, node common modes and common-mode steps
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/idle.inc
.options method=gear reltol=1e-4

* step sources

.control
op
* common-mode errors

* Step at most 2 ns
* At 4 ns node 2 rang numerically at fast (0.75 swing-back, none at 1 or 2 ns). At 2 ns the printed
* overshoots read about 2 points above a 1 ns run's.
tran 1n @stop@ 0 2n
* step data

* tian control
.endc
.end
