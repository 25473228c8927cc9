* Cutoff at one trim code
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/idle.inc
.param input_ac=1
.options method=gear reltol=1e-4

.control
@operating_point@
ac dec 40 1e5 1e8
let gain = vdb(outp,outn) - vdb(inp,inn)
wrdata @response_out@ gain
meas ac passband find gain at=1e5
let edge = passband - 3
meas ac f3db when gain=$&edge fall=1
meas ac stop find gain at=60e6
let atten60 = passband - stop
echo "sweep_f3db = $&f3db"
echo "sweep_atten60 = $&atten60"
echo "sweep_passband = $&passband"
.endc
.end
