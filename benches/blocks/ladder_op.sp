* Headroom of every OTA and CMFB device of the ladder
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/integrator3.spice
.include $ROOT/spice/integrator4.spice
.include $ROOT/spice/integrator5.spice
.param code=31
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

* Drive the input at VCM through the source resistance
rsourcep vcm inp 200
rsourcen vcm inn 200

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
op
set dot = .
set nmos = .nsg13_hv_nmos
set pmos = .nsg13_hv_pmos
set vds = [vds]
set vdss = [vdss]
set cmfb = .xcmfb

* List Vds - Vdsat of every OTA device
* Names are joined from variables, because ngspice reads a dot after a variable as part of its name.
let worst_ota = 10
foreach ota xnode1.xin xnode1.xterm xnode1.xfeedback xnode2.xforward xnode2.xfeedback xnode3.xforward xnode3.xfeedback xnode4.xforward1 xnode4.xforward2 xnode4.xfeedback xnode5.xforward1 xnode5.xforward2 xnode5.xterm
foreach device xmlp$pmos xmln$pmos xmpcp$pmos xmpcn$pmos xmncp$nmos xmncn$nmos xminp$nmos xminn$nmos xmtp$nmos xmtn$nmos
set path = n.$ota$dot$device
let margin = @$path$vds - @$path$vdss
echo "$ota$dot$device: vds - vdsat = $&margin"
if margin < worst_ota
let worst_ota = margin
set worst_ota_device = $ota$dot$device
end
end
end

* List Vds - Vdsat of every CMFB device
let worst_cmfb = 10
foreach node xnode1 xnode2 xnode3 xnode4 xnode5
foreach device xm1$nmos xm2$nmos xm3$nmos xm4$nmos xmt1$nmos xmt2$nmos xmt3$nmos xmt4$nmos xmdr$pmos xmcr$pmos xmds$pmos xmcs$pmos
set path = n.$node$cmfb$dot$device
let margin = @$path$vds - @$path$vdss
echo "$node$cmfb$dot$device: vds - vdsat = $&margin"
if margin < worst_cmfb
let worst_cmfb = margin
set worst_cmfb_device = $node$cmfb$dot$device
end
end
end

* Check the sign of a PMOS reading against its node voltages
let load_vds = @n.xnode3.xforward.xmlp.nsg13_hv_pmos[vds]
let load_drop = v(xnode3.xforward.outn_load) - v(vdda)
echo "xnode3.xforward.xmlp: vds read = $&load_vds, from node voltages = $&load_drop"

* Print every node's common-mode error
let cm_error_mv_node1 = 1000 * ((v(n1p) + v(n1n)) / 2 - v(vcm))
let cm_error_mv_node2 = 1000 * ((v(n2p) + v(n2n)) / 2 - v(vcm))
let cm_error_mv_node3 = 1000 * ((v(n3p) + v(n3n)) / 2 - v(vcm))
let cm_error_mv_node4 = 1000 * ((v(n4p) + v(n4n)) / 2 - v(vcm))
let cm_error_mv_node5 = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "vcm = $&v(vcm)"
echo "cm_error_mv_node1 = $&cm_error_mv_node1"
echo "cm_error_mv_node2 = $&cm_error_mv_node2"
echo "cm_error_mv_node3 = $&cm_error_mv_node3"
echo "cm_error_mv_node4 = $&cm_error_mv_node4"
echo "cm_error_mv_node5 = $&cm_error_mv_node5"

echo "smallest OTA margin at $worst_ota_device"
echo "smallest CMFB margin at $worst_cmfb_device"
echo "headroom_ota_min = $&worst_ota"
echo "headroom_cmfb_min = $&worst_cmfb"
let worst = min(worst_ota, worst_cmfb)
echo "headroom_min = $&worst"
.endc
.end
