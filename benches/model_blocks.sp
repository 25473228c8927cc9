* Unit OTA and ladder nodes for the model
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.param probe_hz=20e6
.param gm_ac=0 go_ac=0 in_ac=0 node1_ac=0 node2_ac=0 node3_ac=0 node4_ac=0 node5_ac=0

* Apply supplies and the trim code
vdda vdda 0 {vdd}
vtrim4 trim4 0 {bit4*vdd}
vtrim3 trim3 0 {bit3*vdd}
vtrim2 trim2 0 {bit2*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim0 trim0 0 {bit0*vdd}
vtrimb4 trimb4 0 {(1-bit4)*vdd}
vtrimb3 trimb3 0 {(1-bit3)*vdd}
vtrimb2 trimb2 0 {(1-bit2)*vdd}
vtrimb1 trimb1 0 {(1-bit1)*vdd}
vtrimb0 trimb0 0 {(1-bit0)*vdd}

xbias trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vbn vbnc vbpc itest 0 vdda vdda 0 bias
xvcm vcm vbn 0 vdda vdda 0 vcm_ref
ecentre centre 0 vcm 0 1

* Hold one OTA's outputs at VCM, with its own CMFB
xota ota_inp ota_inn ota_outp ota_outn ota_vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda 0 ota
xota_cmfb ota_outp ota_outn vcm ota_vcmfb vbn vbpc 0 vdda vdda 0 cmfb
vota_inp ota_inp centre dc 0 ac {gm_ac/2}
vota_inn ota_inn centre dc 0 ac {gm_ac/2} 180
vota_outp ota_outp centre dc 0 ac {go_ac/2}
vota_outn ota_outn centre dc 0 ac {go_ac/2} 180

* Wire the five levels as in the filter, every node held at VCM
xnode1 inp inn n2p n2n n1p n1n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 0 vdda vdda 0 integrator1
xnode2 n1p n1n n3p n3n n2p n2n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 0 vdda vdda 0 integrator2
xnode3 n2p n2n n4p n4n n3p n3n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 0 vdda vdda 0 integrator3
xnode4 n3p n3n n5p n5n n4p n4n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 0 vdda vdda 0 integrator4
xnode5 n4p n4n n5p n5n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 0 vdda vdda 0 integrator5
vinp inp centre dc 0 ac {in_ac/2}
vinn inn centre dc 0 ac {in_ac/2} 180
vnode1p n1p centre dc 0 ac {node1_ac/2}
vnode1n n1n centre dc 0 ac {node1_ac/2} 180
vnode2p n2p centre dc 0 ac {node2_ac/2}
vnode2n n2n centre dc 0 ac {node2_ac/2} 180
vnode3p n3p centre dc 0 ac {node3_ac/2}
vnode3n n3n centre dc 0 ac {node3_ac/2} 180
vnode4p n4p centre dc 0 ac {node4_ac/2}
vnode4n n4n centre dc 0 ac {node4_ac/2} 180
vnode5p n5p centre dc 0 ac {node5_ac/2}
vnode5n n5n centre dc 0 ac {node5_ac/2} 180

* Hang the off test-bus gates and the bus wires on every node
xgate1p n1p atb_p off on vdda 0 atb_switch
xgate1n n1n atb_n off on vdda 0 atb_switch
xgate2p n2p atb_p off on vdda 0 atb_switch
xgate2n n2n atb_n off on vdda 0 atb_switch
xgate3p n3p atb_p off on vdda 0 atb_switch
xgate3n n3n atb_n off on vdda 0 atb_switch
xgate4p n4p atb_p off on vdda 0 atb_switch
xgate4n n4n atb_n off on vdda 0 atb_switch
xgate5p n5p atb_p off on vdda 0 atb_switch
xgate5n n5n atb_n off on vdda 0 atb_switch
voff off 0 0
von on 0 {vdd}
cbusp atb_p 0 2.15p
cbusn atb_n 0 2.15p
rleakp atb_p 0 1G
rleakn atb_n 0 1G

.options method=gear reltol=1e-4
.control
op
echo "vcm_block = $&v(vcm)"
* measurements
.endc
.end
