v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 -700 0 0 {name=p1 lab=senp}
C {ipin.sym} -1100 -660 0 0 {name=p2 lab=senn}
C {ipin.sym} -1100 -620 0 0 {name=p3 lab=vcm}
C {opin.sym} -1100 -580 0 0 {name=p4 lab=vcmfb}
C {ipin.sym} -1100 -540 0 0 {name=p5 lab=vbn}
C {ipin.sym} -1100 -520 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -1100 -510 0 0 {name=p9 lab=pd}
C {ipin.sym} -1100 -490 0 0 {name=p10 lab=pd_b}
C {iopin.sym} -1100 -470 0 0 {name=p6 lab=vdda}
C {iopin.sym} -1100 -450 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -600 0 0 {name=MDR l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 0 {name=l1 sig_type=std_logic lab=ref_source}
C {lab_pin.sym} -320 -600 0 0 {name=l2 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -280 -570 0 0 {name=l3 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -280 -600 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {diode: half an OTA load, 4 of its 8 um fingers} -260 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -450 0 0 {name=MCR l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -480 0 0 {name=l5 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -320 -450 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -280 -420 0 0 {name=l7 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -280 -450 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {cascode: half the OTA cascode, gate on vbpc as in the OTA, so the diode runs at the OTA load Vsd at every code} -260 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=MDS l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l11 sig_type=std_logic lab=sense_source}
C {lab_pin.sym} 280 -600 0 0 {name=l12 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 320 -570 0 0 {name=l13 sig_type=std_logic lab=sense_mid}
C {lab_pin.sym} 320 -600 0 0 {name=l14 sig_type=std_logic lab=vdda}
T {sense side copy of the diode} 340 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -450 0 0 {name=MCS l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 0 {name=l15 sig_type=std_logic lab=sense_mid}
C {lab_pin.sym} 280 -450 0 0 {name=l16 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 320 -420 0 0 {name=l17 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 320 -450 0 0 {name=l18 sig_type=std_logic lab=vdda}
T {sense side copy of the cascode} 340 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -150 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -180 0 0 {name=l21 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} -720 -150 0 0 {name=l22 sig_type=std_logic lab=senp}
C {lab_pin.sym} -680 -120 0 0 {name=l23 sig_type=std_logic lab=source1}
C {lab_pin.sym} -680 -150 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sense, two of the OTA input fingers at one unit, its density, so the tails sit at the OTA tail Vds} -660 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -350 -150 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -330 -180 0 0 {name=l25 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -370 -150 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -330 -120 0 0 {name=l27 sig_type=std_logic lab=source2}
C {lab_pin.sym} -330 -150 0 0 {name=l28 sig_type=std_logic lab=vss}
T {reference, as the sense devices} -310 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 -150 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -180 0 0 {name=l29 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 30 -150 0 0 {name=l30 sig_type=std_logic lab=senn}
C {lab_pin.sym} 70 -120 0 0 {name=l31 sig_type=std_logic lab=source3}
C {lab_pin.sym} 70 -150 0 0 {name=l32 sig_type=std_logic lab=vss}
T {sense, two of the OTA input fingers at one unit, its density, so the tails sit at the OTA tail Vds} 90 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -150 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l33 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 380 -150 0 0 {name=l34 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 -120 0 0 {name=l35 sig_type=std_logic lab=source4}
C {lab_pin.sym} 420 -150 0 0 {name=l36 sig_type=std_logic lab=vss}
T {reference, as the sense devices} 440 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -520 -60 0 0 {name=RD1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -520 -90 0 0 {name=l37 sig_type=std_logic lab=source1}
C {lab_pin.sym} -520 -30 0 0 {name=l38 sig_type=std_logic lab=source2}
T {degeneration 10 kOhm, sets the loop bandwidth} -500 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 230 -60 0 0 {name=RD2 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 230 -90 0 0 {name=l39 sig_type=std_logic lab=source3}
C {lab_pin.sym} 230 -30 0 0 {name=l40 sig_type=std_logic lab=source4}
T {degeneration 10 kOhm, sets the loop bandwidth} 250 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 100 0 0 {name=MT1 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 70 0 0 {name=l41 sig_type=std_logic lab=source1}
C {lab_pin.sym} -720 100 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -680 130 0 0 {name=l43 sig_type=std_logic lab=tail_source1}
C {lab_pin.sym} -680 100 0 0 {name=l44 sig_type=std_logic lab=vss}
T {tail: one vbn unit, its two 5 um fingers} -660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -350 100 0 0 {name=MT2 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -330 70 0 0 {name=l45 sig_type=std_logic lab=source2}
C {lab_pin.sym} -370 100 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -330 130 0 0 {name=l47 sig_type=std_logic lab=tail_source2}
C {lab_pin.sym} -330 100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {tail: one vbn unit, its two 5 um fingers} -310 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MT3 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l49 sig_type=std_logic lab=source3}
C {lab_pin.sym} -20 100 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 130 0 0 {name=l51 sig_type=std_logic lab=tail_source3}
C {lab_pin.sym} 20 100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {tail: one vbn unit, its two 5 um fingers} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 100 0 0 {name=MT4 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 70 0 0 {name=l53 sig_type=std_logic lab=source4}
C {lab_pin.sym} 330 100 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 370 130 0 0 {name=l55 sig_type=std_logic lab=tail_source4}
C {lab_pin.sym} 370 100 0 0 {name=l56 sig_type=std_logic lab=vss}
T {tail: one vbn unit, its two 5 um fingers} 390 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -680 0 0 {name=RDR w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} -500 -710 0 0 {name=lr1a sig_type=std_logic lab=vdda}
C {lab_pin.sym} -500 -650 0 0 {name=lr1b sig_type=std_logic lab=ref_source}
T {as the OTA load, one unit per two fingers} -480 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -680 0 0 {name=RDS w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 500 -710 0 0 {name=lr2a sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 -650 0 0 {name=lr2b sig_type=std_logic lab=sense_source}
T {as the OTA load, one unit per two fingers} 520 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 200 0 0 {name=RT1 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 170 0 0 {name=lr3a sig_type=std_logic lab=tail_source1}
C {lab_pin.sym} -800 230 0 0 {name=lr3b sig_type=std_logic lab=vss}
T {as the OTA tails, one unit per two fingers} -780 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -450 200 0 0 {name=RT2 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -450 170 0 0 {name=lr4a sig_type=std_logic lab=tail_source2}
C {lab_pin.sym} -450 230 0 0 {name=lr4b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -100 200 0 0 {name=RT3 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 170 0 0 {name=lr5a sig_type=std_logic lab=tail_source3}
C {lab_pin.sym} -100 230 0 0 {name=lr5b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 250 200 0 0 {name=RT4 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 170 0 0 {name=lr6a sig_type=std_logic lab=tail_source4}
C {lab_pin.sym} 250 230 0 0 {name=lr6b sig_type=std_logic lab=vss}
T {power-down: pd high (pd_b low) holds every gate and the sensed node pair at a rail} -800 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 400 0 0 {name=MPD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 370 0 0 {name=lp1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -720 400 0 0 {name=lp2 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -680 430 0 0 {name=lp3 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -680 400 0 0 {name=lp4 sig_type=std_logic lab=vdda}
T {vcmfb to vdda: the loads off; small, since the tails are off and nothing fights it} -660 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 400 0 0 {name=MPD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -330 370 0 0 {name=lp5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -370 400 0 0 {name=lp6 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -330 430 0 0 {name=lp7 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} -330 400 0 0 {name=lp8 sig_type=std_logic lab=vdda}
T {sense_top to vdda: the gate of MDS, left open by the off cascode MCS} -310 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MPD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=lp9 sig_type=std_logic lab=senp}
C {lab_pin.sym} -20 400 0 0 {name=lp10 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 430 0 0 {name=lp11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=lp12 sig_type=std_logic lab=vss}
T {sensed node to vss: with every OTA off nothing else holds it} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 400 0 0 {name=MPD4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 370 0 0 {name=lp13 sig_type=std_logic lab=senn}
C {lab_pin.sym} 330 400 0 0 {name=lp14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 370 430 0 0 {name=lp15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 400 0 0 {name=lp16 sig_type=std_logic lab=vss}
T {as MPD3, for the other side} 390 410 0 0 0.2 0.2 {}
