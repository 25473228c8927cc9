* One extracted level whose terminating OTA takes its load gates through a low-pass
.subckt ota inp inn outp outn vcmfb vbn vbnc vbpc vdda vss
.ends ota
.subckt integrator1 inp inn fbp fbn outp outn vcm vbn vbnc vbpc vdda vss
X0 xin_outn_load vcmfb vdda vdda sg13_hv_pmos w=8u l=1u
X1 net_12_3 vcmfb_slow vdda vdda sg13_hv_pmos w=8u l=1u
X2 vcmfb slow_mid vss rppd l=24u w=0.5u
X3 slow_mid vcmfb_slow vss rppd l=24u w=0.5u
X4 xcmfb_ref_mid vcmfb vdda vdda sg13_hv_pmos w=8u l=1u
X5 vcmfb vcm xcmfb_source2 vss sg13_hv_nmos w=8u l=1u
X6 xin_xrdeg_a vcmfb vss rppd l=1.8u w=2u
X7 xcmfb_sense_top xcmfb_sense_top vdda vdda sg13_hv_pmos w=8u l=1u
C0 vcmfb vss 12.5f
.ends
