* OTA cascode headroom with the band-edge tones applied
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/integrator3.spice
.include $ROOT/spice/integrator4.spice
.include $ROOT/spice/integrator5.spice
.param code=27
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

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

* Drive two tones at 17 and 18 MHz, 200 mVpp differential each, through the source resistance
.param tone_vpp=0.2
vtone1p tp1 vcm dc 0 sin(0 {tone_vpp/4} 17e6)
vtone2p tp2 tp1 dc 0 sin(0 {tone_vpp/4} 18e6)
vtone1n tn1 vcm dc 0 sin(0 {-tone_vpp/4} 17e6)
vtone2n tn2 tn1 dc 0 sin(0 {-tone_vpp/4} 18e6)
rsourcep tp2 inp 200
rsourcen tn2 inn 200

* Connect the five nodes as in the filter
xnode1 inp inn n2p n2n n1p n1n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 0 vdda vdda 0 integrator1
xnode2 n1p n1n n3p n3n n2p n2n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 0 vdda vdda 0 integrator2
xnode3 n2p n2n n4p n4n n3p n3n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 0 vdda vdda 0 integrator3
xnode4 n3p n3n outp outn n4p n4n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 0 vdda vdda 0 integrator4
xnode5 n4p n4n outp outn vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 0 vdda vdda 0 integrator5
cloadp outp 0 1p
cloadn outn 0 1p
.nodeset v(n1p)=1.7 v(n1n)=1.7 v(n2p)=1.7 v(n2n)=1.7 v(n3p)=1.7 v(n3n)=1.7
+ v(n4p)=1.7 v(n4n)=1.7 v(outp)=1.7 v(outn)=1.7

.options method=gear reltol=1e-4
.control
set dot = .
set nmos = .nsg13_hv_nmos
set pmos = .nsg13_hv_pmos
set vds = [vds]
set vdss = [vdss]

* Keep Vds and Vdsat of every OTA cascode
* Names are joined from variables, because ngspice reads a dot after a variable as part of its name.
foreach ota xnode1.xin xnode1.xterm xnode1.xfeedback xnode2.xforward xnode2.xfeedback xnode3.xforward xnode3.xfeedback xnode4.xforward1 xnode4.xforward2 xnode4.xfeedback xnode5.xforward1 xnode5.xforward2 xnode5.xterm
foreach device xmpcp$pmos xmpcn$pmos xmncp$nmos xmncn$nmos
set path = @n.$ota$dot$device
save $path$vds $path$vdss
end
end
save n1p n1n n2p n2n n3p n3n n4p n4n outp outn

* Run one period of 1 MHz after 1 us of settling
tran 0.25n 2u 0 0.25n
let outside = 10 * (time lt 1u)

* List Vds - Vdsat at rest and its least over the window
let worst = 10
foreach ota xnode1.xin xnode1.xterm xnode1.xfeedback xnode2.xforward xnode2.xfeedback xnode3.xforward xnode3.xfeedback xnode4.xforward1 xnode4.xforward2 xnode4.xfeedback xnode5.xforward1 xnode5.xforward2 xnode5.xterm
foreach device xmpcp$pmos xmpcn$pmos xmncp$nmos xmncn$nmos
set path = @n.$ota$dot$device
let margin = $path$vds - $path$vdss
let rest = margin[0]
let least = vecmin(margin + outside)
echo "$ota$dot$device: vds - vdsat at rest = $&rest, least with the tones = $&least"
if least < worst
let worst = least
set worst_device = $ota$dot$device
end
end
end

* Print each node's differential peak
let peak_node1 = vecmax(abs(v(n1p) - v(n1n)) - outside)
let peak_node2 = vecmax(abs(v(n2p) - v(n2n)) - outside)
let peak_node3 = vecmax(abs(v(n3p) - v(n3n)) - outside)
let peak_node4 = vecmax(abs(v(n4p) - v(n4n)) - outside)
let peak_node5 = vecmax(abs(v(outp) - v(outn)) - outside)
echo "peak_node1_v = $&peak_node1"
echo "peak_node2_v = $&peak_node2"
echo "peak_node3_v = $&peak_node3"
echo "peak_node4_v = $&peak_node4"
echo "peak_node5_v = $&peak_node5"
echo "smallest cascode margin at $worst_device"
echo "cascode_headroom_min = $&worst"
.endc
.end
