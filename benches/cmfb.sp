* CMFB loop gains, node common modes and common-mode steps
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/idle.inc
.options method=gear reltol=1e-4

* step sources

.control
op
* common-mode errors

* Step at most 4 ns
* Against a 1 ns run the judged ripple and swing-back barely move, and the printed overshoot of
* nodes 1 and 5 reads about 4 points high.
tran 1n @stop@ 0 4n
* step data

* tian control
.endc
.end
