* Leaf cells and one level on schematic
.subckt ota inp inn outp outn vcmfb vbn vbnc vbpc vdda vss
.ends ota
.subckt integrator1 inp inn fbp fbn outp outn vcm vbn vbnc vbpc vdda vss
xin inp inn outp outn vcmfb vbn vbnc vbpc
+ vdda vss ota
xcmfb outp outn vcm vcmfb vbn vbpc vdda vss cmfb
.ends integrator1
