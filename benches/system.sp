* Whole filter with its register
.include $ROOT/benches/fixture.inc
.param tone1_vpp=0.2 tone1_hz=2e6 tone2_vpp=0.1 tone2_hz=18e6
* Looser tolerance than the other transients
* The checks here are coarse (1 dB, 20 degrees, 10 %, -20 dB). Against reltol=1e-4 it took a
* quarter fewer steps, and every figure moved by less than 0.03 dB or 1.1 dB of isolation;
* reltol=1e-3 stopped with a timestep too small.
.options method=gear reltol=3e-4

* both supplies ramp together
vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})

* register in Icarus, inputs and outputs at vddl levels
.model to_digital adc_bridge in_low={vddl/2} in_high={vddl/2}
.model to_vddl dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n
.model register_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_register.vvp"]
ain [sclk sdi sle rst_n] [sclk_d sdi_d sle_d rst_n_d] to_digital
aregister [sclk_d sdi_d sle_d rst_n_d] [sdo_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] register_model
aout [sdo_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] [sdo sel_drive5 sel_drive4 sel_drive3 sel_drive2 sel_drive1 sel_drive0] to_vddl

* register inputs through 1 kOhm
rsclk sclk_drive sclk 1k
rsdi sdi_drive sdi 1k
rsle sle_drive sle 1k
rrst rst_drive rst_n 1k
csdo sdo 0 50f

* tester holds atb_p at 1.0 V while it reads the bias copy
.model tester_relay sw vt=0.5 vh=0.1 ron=10 roff=1e12
stester atb_p tester tester_control 0 tester_relay
vtester tester 0 1.0

* register stimulus

.control
save outp outn inp inn atb_p atb_n xdut.n1p xdut.n1n xdut.n2p xdut.n2n xdut.n3p xdut.n3n xdut.n4p xdut.n4n vtester#branch @core@ xdut.en2 xdut.enb2
tran 1n @stop@ 0 5n
let outd = v(outp) - v(outn)
let ind = v(inp) - v(inn)
let busd = v(atb_p) - v(atb_n)
let node1 = v(xdut.n1p) - v(xdut.n1n)
let node2 = v(xdut.n2p) - v(xdut.n2n)
let node3 = v(xdut.n3p) - v(xdut.n3n)
let node4 = v(xdut.n4p) - v(xdut.n4n)
let bus_current = i(vtester)
let core_current = @core@
let enable = v(xdut.en2)
let enable_b = v(xdut.enb2)
wrdata system.data outd ind busd node1 node2 node3 node4 bus_current core_current enable enable_b
.endc
.end
