* Tuning replica

.subckt tuner vcm vbn vbnc vbpc trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0
+ reset sign integrate compare out enable vdda vddl vss

* decode the phases at vddl
xsign_inv sign_b sign vddl vss sg13g2_inv_1
xstraight_gate straight_b integrate sign_b vddl vss sg13g2_nand2_1
xstraight_buf straight straight_b vddl vss sg13g2_inv_1
xcross_gate cross_b integrate sign vddl vss sg13g2_nand2_1
xcross_buf cross cross_b vddl vss sg13g2_inv_1
xreset_inv reset_b reset vddl vss sg13g2_inv_1
xreset_buf reset_low reset_b vddl vss sg13g2_inv_1
xhold_gate hold_low reset integrate vddl vss sg13g2_nor2_1
xhold_inv hold_b hold_low vddl vss sg13g2_inv_1
xidle_inv idle integrate vddl vss sg13g2_inv_1
xidle_buf idle_b idle vddl vss sg13g2_inv_1
xcompare_inv compare_b compare vddl vss sg13g2_inv_1
xcompare_buf compare_low compare_b vddl vss sg13g2_inv_1
xenable_inv enable_b enable vddl vss sg13g2_inv_1
xenable_buf enable_low enable_b vddl vss sg13g2_inv_1

* shift every control to vdda
xshift_enable enable_low enable_b en en_b vddl vdda vss level_shifter
xshift_reset reset_low reset_b rst rst_b vddl vdda vss level_shifter
xshift_straight straight straight_b fwd fwd_b vddl vdda vss level_shifter
xshift_cross cross cross_b rev rev_b vddl vdda vss level_shifter
xshift_idle idle idle_b zero zero_b vddl vdda vss level_shifter
xshift_hold hold_low hold_b look look_b vddl vdda vss level_shifter
xshift_compare compare_low compare_b clk clk_b vddl vdda vss level_shifter

* gate the replica's bias with enable
* The replica's tails then carry no current outside a run.
xbias_gate vbn vbn_replica en en_b vdda vss atb_switch
xbias_off vbn_replica en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* divider on vcm, one vbn unit through eight rppd units
* The middle of the string sits on vcm, so the vcm pin carries only the mismatch of the two sources.
* Vt spans two units and k Vt all eight, so k = 4 whatever the current.
xsink sink_drain vbn_replica sink_source vss sg13_hv_nmos w=10u l=1u ng=2 m=1
xsink_degen sink_source vss vss rppd w=1e-6 l=9e-6 m=1 b=0
xsource_ref mirror vbn_replica mirror_source vss sg13_hv_nmos w=10u l=1u ng=2 m=1
xsource_ref_degen mirror_source vss vss rppd w=1e-6 l=9e-6 m=1 b=0
xmirror_diode mirror mirror vdda vdda sg13_hv_pmos w=16u l=1u ng=2 m=1
xmirror_copy k_high mirror vdda vdda sg13_hv_pmos w=16u l=1u ng=2 m=1
xsink_cascode k_low vbnc sink_drain vss sg13_hv_nmos w=10u l=0.5u ng=2 m=1
xr7 k_high r6 vss rppd w=2e-6 l=4e-6 m=1 b=0
xr6 r6 r5 vss rppd w=2e-6 l=4e-6 m=1 b=0
xr5 r5 t_high vss rppd w=2e-6 l=4e-6 m=1 b=0
xr4 t_high vcm vss rppd w=2e-6 l=4e-6 m=1 b=0
xr3 vcm t_low vss rppd w=2e-6 l=4e-6 m=1 b=0
xr2 t_low r1 vss rppd w=2e-6 l=4e-6 m=1 b=0
xr1 r1 r0 vss rppd w=2e-6 l=4e-6 m=1 b=0
xr0 r0 k_low vss rppd w=2e-6 l=4e-6 m=1 b=0

* replica integrator on the filter's code
xreplica in_p in_n outp outn vcmfb vbn_replica vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss ota
xcmfb outp outn vcm vcmfb vbn_replica vbpc en_b en vdda vss cmfb

* input steps, +Vt straight, -Vt crossed, zero between windows
xin_fwd_p t_high in_p fwd fwd_b vdda vss atb_switch
xin_fwd_n t_low in_n fwd fwd_b vdda vss atb_switch
xin_rev_p t_low in_p rev rev_b vdda vss atb_switch
xin_rev_n t_high in_n rev rev_b vdda vss atb_switch
xin_zero_p vcm in_p zero zero_b vdda vss atb_switch
xin_zero_n vcm in_n zero zero_b vdda vss atb_switch

* replica capacitor Ct, 2 units of the nodes' MIM per side
xct_p1 ct_p vss cap_cmim w=50.8u l=50.8u m=1
xct_p2 ct_p vss cap_cmim w=50.8u l=50.8u m=1
xct_n1 ct_n vss cap_cmim w=50.8u l=50.8u m=1
xct_n2 ct_n vss cap_cmim w=50.8u l=50.8u m=1

* chopped connection, crossed with the input so the replica's offset cancels
xct_fwd_p outp ct_p fwd fwd_b vdda vss atb_switch
xct_fwd_n outn ct_n fwd fwd_b vdda vss atb_switch
xct_rev_p outp ct_n rev rev_b vdda vss atb_switch
xct_rev_n outn ct_p rev rev_b vdda vss atb_switch

* preset Ct to -k Vt, so the comparator decides on the sign at the end
* The OTA outputs are shorted apart from Ct meanwhile, because the replica's offset current
* through the divider would otherwise shift the preset by about 1 % of k Vt.
xshort outp outn rst rst_b vdda vss atb_switch
xpreset_p ct_p k_low rst rst_b vdda vss atb_switch
xpreset_n ct_n k_high rst rst_b vdda vss atb_switch

* comparator, joined to Ct only after the window
* Its inputs rest on vcm during reset, so the charge it shares cannot change the sign.
xlook_p ct_p cmp_p look look_b vdda vss atb_switch
xlook_n ct_n cmp_n look look_b vdda vss atb_switch
xrest_p vcm cmp_p rst rst_b vdda vss atb_switch
xrest_n vcm cmp_n rst rst_b vdda vss atb_switch
xcomparator cmp_p cmp_n clk clk_b out vdda vddl vss comparator
.ends tuner
