* Channel-select filter top level

.subckt ladder_filter inp inn outp outn vcm trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ sel5 sel4 sel3 sel2 sel1 sel0 pd atb_p atb_n vdda vddl vss

* bias and common mode
xbias trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vbn vbnc vbpc itest pd_hv pd_hv_b vdda vss bias
xvcm vcm vbn pd_hv pd_hv_b vdda vss vcm_ref

* ladder
xnode1 inp inn n2p n2n n1p n1n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 pd_hv pd_hv_b vdda vss integrator1
xnode2 n1p n1n n3p n3n n2p n2n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 pd_hv pd_hv_b vdda vss integrator2
xnode3 n2p n2n n4p n4n n3p n3n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 pd_hv pd_hv_b vdda vss integrator3
xnode4 n3p n3n outp outn n4p n4n vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 pd_hv pd_hv_b vdda vss integrator4
xnode5 n4p n4n outp outn vcm vbn vbnc vbpc
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 pd_hv pd_hv_b vdda vss integrator5

* trim pins to the analog supply
xtrim_inv4 trim_low_b4 trim_in4 vddl vss sg13g2_inv_1
xtrim_buf4 trim_low4 trim_low_b4 vddl vss sg13g2_inv_1
xtrim_shift4 trim_low4 trim_low_b4 trim4 trimb4 vddl vdda vss level_shifter
xtrim_inv3 trim_low_b3 trim_in3 vddl vss sg13g2_inv_1
xtrim_buf3 trim_low3 trim_low_b3 vddl vss sg13g2_inv_1
xtrim_shift3 trim_low3 trim_low_b3 trim3 trimb3 vddl vdda vss level_shifter
xtrim_inv2 trim_low_b2 trim_in2 vddl vss sg13g2_inv_1
xtrim_buf2 trim_low2 trim_low_b2 vddl vss sg13g2_inv_1
xtrim_shift2 trim_low2 trim_low_b2 trim2 trimb2 vddl vdda vss level_shifter
xtrim_inv1 trim_low_b1 trim_in1 vddl vss sg13g2_inv_1
xtrim_buf1 trim_low1 trim_low_b1 vddl vss sg13g2_inv_1
xtrim_shift1 trim_low1 trim_low_b1 trim1 trimb1 vddl vdda vss level_shifter
xtrim_inv0 trim_low_b0 trim_in0 vddl vss sg13g2_inv_1
xtrim_buf0 trim_low0 trim_low_b0 vddl vss sg13g2_inv_1
xtrim_shift0 trim_low0 trim_low_b0 trim0 trimb0 vddl vdda vss level_shifter

* power-down pin to the analog supply
xpd_inv pd_low_b pd vddl vss sg13g2_inv_1
xpd_buf pd_low pd_low_b vddl vss sg13g2_inv_1
xpd_shift pd_low pd_low_b pd_hv pd_hv_b vddl vdda vss level_shifter

* test selects to the analog supply, held off in power-down
xsel_gate5 sel_low_b5 sel5 pd_low_b vddl vss sg13g2_nand2_1
xsel_buf5 sel_low5 sel_low_b5 vddl vss sg13g2_inv_1
xsel_shift5 sel_low5 sel_low_b5 en5 enb5 vddl vdda vss level_shifter
xsel_gate4 sel_low_b4 sel4 pd_low_b vddl vss sg13g2_nand2_1
xsel_buf4 sel_low4 sel_low_b4 vddl vss sg13g2_inv_1
xsel_shift4 sel_low4 sel_low_b4 en4 enb4 vddl vdda vss level_shifter
xsel_gate3 sel_low_b3 sel3 pd_low_b vddl vss sg13g2_nand2_1
xsel_buf3 sel_low3 sel_low_b3 vddl vss sg13g2_inv_1
xsel_shift3 sel_low3 sel_low_b3 en3 enb3 vddl vdda vss level_shifter
xsel_gate2 sel_low_b2 sel2 pd_low_b vddl vss sg13g2_nand2_1
xsel_buf2 sel_low2 sel_low_b2 vddl vss sg13g2_inv_1
xsel_shift2 sel_low2 sel_low_b2 en2 enb2 vddl vdda vss level_shifter
xsel_gate1 sel_low_b1 sel1 pd_low_b vddl vss sg13g2_nand2_1
xsel_buf1 sel_low1 sel_low_b1 vddl vss sg13g2_inv_1
xsel_shift1 sel_low1 sel_low_b1 en1 enb1 vddl vdda vss level_shifter
xsel_gate0 sel_low_b0 sel0 pd_low_b vddl vss sg13g2_nand2_1
xsel_buf0 sel_low0 sel_low_b0 vddl vss sg13g2_inv_1
xsel_shift0 sel_low0 sel_low_b0 en0 enb0 vddl vdda vss level_shifter

* test bus gates
xgate0p n1p atb_p en0 enb0 vdda vss atb_switch
xgate0n n1n atb_n en0 enb0 vdda vss atb_switch
xgate1p n2p atb_p en1 enb1 vdda vss atb_switch
xgate1n n2n atb_n en1 enb1 vdda vss atb_switch
xgate2p n3p atb_p en2 enb2 vdda vss atb_switch
xgate2n n3n atb_n en2 enb2 vdda vss atb_switch
xgate3p n4p atb_p en3 enb3 vdda vss atb_switch
xgate3n n4n atb_n en3 enb3 vdda vss atb_switch
xgate4p outp atb_p en4 enb4 vdda vss atb_switch
xgate4n outn atb_n en4 enb4 vdda vss atb_switch
xgate5p itest atb_p en5 enb5 vdda vss atb_switch
* The bias copy returns through atb_n, so the tester reads it between the two wires.
xgate5n vss atb_n en5 enb5 vdda vss atb_switch

* estimated wire load of the test bus
cbusp atb_p vss 150f
cbusn atb_n vss 150f
.ends ladder_filter
