* One extracted level whose mirrored load drains kept generated names
.subckt ota inp inn outp outn vcmfb vbn vbnc vbpc vdda vss
.ends ota
.subckt integrator1 inp inn fbp fbn outp outn vcm vbn vbnc vbpc vdda vss
X0 net_135_21_325_82 vcmfb vdda vdda sg13_hv_pmos w=8u l=1u
X1 vdda vcmfb net_38_2 vdda sg13_hv_pmos w=8u l=1u
X2 vdda vcmfb xcmfb_ref_mid vdda sg13_hv_pmos w=8u l=1u
X3 net_7 vcmfb vss vss sg13_hv_nmos w=8u l=1u
X4 net_9 vbpc vdda vdda sg13_hv_pmos w=8u l=1u
.ends
