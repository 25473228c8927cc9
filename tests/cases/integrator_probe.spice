* Node with a CMFB
.subckt integrator9 ap an outp outn vcm vbn vdda vss
xforward ap an outp outn vcmfb vbn vdda vss ota
xcmfb outp outn vcm vcmfb vbn vbpc pd pd_b vdda vss cmfb
.ends integrator9
.subckt other ap an
xcmfb outp outn vcm vcmfb vbn vbpc pd pd_b vdda vss cmfb
.ends other
