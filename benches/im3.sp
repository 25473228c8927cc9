* Band-edge IM3, two tones at 17 and 18 MHz, 200 mVpp each
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/idle.inc
.param tone1_vpp=0.2 tone1_hz=17e6 tone2_vpp=0.2 tone2_hz=18e6
.options method=gear reltol=1e-4
.save v(outp) v(outn) v(inp) v(inn)

.control
* Hold the largest step to the output step
* Evenly spaced samples keep the trapezoidal Fourier sums exact for whole periods. A free largest
* step (about 3 ns between samples) left products near -32 dBc. At 1 ns the figure is within
* 0.1 dB of a 0.25 ns run, and tones ten times smaller give -96 dBc.
tran 1n 2u 0 1n
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
wrdata im3.data output input
.endc
.end
