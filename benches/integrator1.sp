integrator1 alone: response of node 1 at code 16
.include $ROOT/benches/integrator1.inc

* Apply supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* Start both nodes near VCM
.nodeset v(outp)=1.75 v(outn)=1.75 v(next_p)=1.75 v(next_n)=1.75

.options method=gear reltol=1e-4
.control
ac dec 40 100k 1g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_db find gain at=100k
let level = gain_db - 3
meas ac pole when gain=level fall=1
let pole_mhz = pole / 1e6
print gain_db pole_mhz
.endc
.end
