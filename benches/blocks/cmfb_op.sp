* CMFB operating point with node 1's three OTAs
.param code=0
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

* Close the node through its own CMFB, inputs at VCM
xin vcm vcm outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda 0 ota
xterm outn outp outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda 0 ota
xfeedback vcm vcm outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda 0 ota
xcmfb outp outn vcm vcmfb vbn vbpc 0 vdda vdda 0 cmfb
.nodeset v(outp)=1.7 v(outn)=1.7

.options method=gear reltol=1e-4
.control
let worst = 10
foreach code 0 16 31
alterparam code = $code
reset
op
let cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "vcm_$code = $&v(vcm)"
echo "cm_error_mv_$code = $&cm_error_mv"

* List Vds - Vdsat of every CMFB device
let margin = @n.xcmfb.xm1.nsg13_hv_nmos[vds] - @n.xcmfb.xm1.nsg13_hv_nmos[vdss]
echo "headroom_m1_$code = $&margin"
let worst = min(worst, margin)
let margin = @n.xcmfb.xm2.nsg13_hv_nmos[vds] - @n.xcmfb.xm2.nsg13_hv_nmos[vdss]
echo "headroom_m2_$code = $&margin"
let worst = min(worst, margin)
let margin = @n.xcmfb.xm3.nsg13_hv_nmos[vds] - @n.xcmfb.xm3.nsg13_hv_nmos[vdss]
echo "headroom_m3_$code = $&margin"
let worst = min(worst, margin)
let margin = @n.xcmfb.xm4.nsg13_hv_nmos[vds] - @n.xcmfb.xm4.nsg13_hv_nmos[vdss]
echo "headroom_m4_$code = $&margin"
let worst = min(worst, margin)
let margin = @n.xcmfb.xmt1.nsg13_hv_nmos[vds] - @n.xcmfb.xmt1.nsg13_hv_nmos[vdss]
echo "headroom_mt1_$code = $&margin"
let worst = min(worst, margin)
let margin = @n.xcmfb.xmt2.nsg13_hv_nmos[vds] - @n.xcmfb.xmt2.nsg13_hv_nmos[vdss]
echo "headroom_mt2_$code = $&margin"
let worst = min(worst, margin)
let margin = @n.xcmfb.xmt3.nsg13_hv_nmos[vds] - @n.xcmfb.xmt3.nsg13_hv_nmos[vdss]
echo "headroom_mt3_$code = $&margin"
let worst = min(worst, margin)
let margin = @n.xcmfb.xmt4.nsg13_hv_nmos[vds] - @n.xcmfb.xmt4.nsg13_hv_nmos[vdss]
echo "headroom_mt4_$code = $&margin"
let worst = min(worst, margin)
let margin = @n.xcmfb.xmdr.nsg13_hv_pmos[vds] - @n.xcmfb.xmdr.nsg13_hv_pmos[vdss]
echo "headroom_mdr_$code = $&margin"
let worst = min(worst, margin)
let margin = @n.xcmfb.xmcr.nsg13_hv_pmos[vds] - @n.xcmfb.xmcr.nsg13_hv_pmos[vdss]
echo "headroom_mcr_$code = $&margin"
let worst = min(worst, margin)
let margin = @n.xcmfb.xmds.nsg13_hv_pmos[vds] - @n.xcmfb.xmds.nsg13_hv_pmos[vdss]
echo "headroom_mds_$code = $&margin"
let worst = min(worst, margin)
let margin = @n.xcmfb.xmcs.nsg13_hv_pmos[vds] - @n.xcmfb.xmcs.nsg13_hv_pmos[vdss]
echo "headroom_mcs_$code = $&margin"
let worst = min(worst, margin)
end
echo "headroom_min = $&worst"
.endc
.end
