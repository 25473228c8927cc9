* HD3 at 2 MHz, 400 mVpp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/idle.inc
.param tone1_vpp=0.4 tone1_hz=2e6
.options method=gear reltol=1e-4

.control
tran 1n 2u 0 2n
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
wrdata hd3.data output input
.endc
.end
