* Leaf cells and one extracted level
.subckt ota inp inn outp outn vcmfb vbn vbnc vbpc vdda vss
.ends ota
.subckt integrator1 inp inn fbp fbn outp outn vcm vbn vbnc vbpc vdda vss
X0 xin_outn_load vcmfb vdda vdda sg13_hv_pmos w=8u l=1u
X1 xin_outp_load vcmfb vdda vdda sg13_hv_pmos w=8u l=1u
X2 xterm_outn_load vcmfb vdda vdda sg13_hv_pmos w=8u l=1u
X3 xcmfb_ref_mid vcmfb vdda vdda sg13_hv_pmos w=8u l=1u
X4 vcmfb vbpc xcmfb_ref_mid vdda sg13_hv_pmos w=8u l=0.5u
X5 vcmfb vcm xcmfb_source2 vss sg13_hv_nmos w=8u l=1u
C0 vcmfb vss 12.5f
.ends
.subckt other ap an outp outn
X0 xforward_outn_load vcmfb vdda vdda sg13_hv_pmos w=8u l=1u
.ends
