* Bias, VCM and one ladder node, for an operating-point hint
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

xbias trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vbn vbnc vbpc itest 0 vdda vdda 0 bias
xvcm vcm vbn 0 vdda vdda 0 vcm_ref
vdda vdda 0 {vdd}
* itest stays open, as it is behind the off test gate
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

* one OTA and a CMFB with the node held at VCM
xota vcm vcm outp outn vcmfb vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda 0 ota
xcmfb outp outn vcm vcmfb vbn vbpc 0 vdda vdda 0 cmfb
eoutp outp 0 vcm 0 1
eoutn outn 0 vcm 0 1

.control
op
echo "vcm_guess = $&v(vcm)"
wrnodev @hint_out@
.endc
.end
