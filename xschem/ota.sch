v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -660 0 0 {name=p2 lab=inn}
C {opin.sym} -900 -620 0 0 {name=p3 lab=outp}
C {opin.sym} -900 -580 0 0 {name=p4 lab=outn}
C {ipin.sym} -900 -540 0 0 {name=p5 lab=vcmfb}
C {ipin.sym} -900 -500 0 0 {name=p6 lab=vbn}
C {ipin.sym} -900 -460 0 0 {name=p7 lab=vbnc}
C {ipin.sym} -900 -420 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -900 -380 0 0 {name=p9 lab=trim4}
C {ipin.sym} -900 -340 0 0 {name=p10 lab=trim3}
C {ipin.sym} -900 -300 0 0 {name=p11 lab=trim2}
C {ipin.sym} -900 -260 0 0 {name=p12 lab=trim1}
C {ipin.sym} -900 -220 0 0 {name=p13 lab=trim0}
C {ipin.sym} -900 -180 0 0 {name=p14 lab=trimb4}
C {ipin.sym} -900 -140 0 0 {name=p15 lab=trimb3}
C {ipin.sym} -900 -100 0 0 {name=p16 lab=trimb2}
C {ipin.sym} -900 -60 0 0 {name=p17 lab=trimb1}
C {ipin.sym} -900 -20 0 0 {name=p18 lab=trimb0}
C {iopin.sym} -900 20 0 0 {name=p19 lab=vdda}
C {iopin.sym} -900 60 0 0 {name=p20 lab=vss}
T {PMOS loads, gates on the node CMFB} -400 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -600 0 0 {name=MLP l=1u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 0 {name=l1 sig_type=std_logic lab=load_source_n}
C {lab_pin.sym} -320 -600 0 0 {name=l2 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -280 -570 0 0 {name=l3 sig_type=std_logic lab=outn_load}
C {lab_pin.sym} -280 -600 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {load: twice the CMFB diode, 8 of its 8 um fingers, 4 vbn units of current} -260 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=MLN l=1u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l5 sig_type=std_logic lab=load_source_p}
C {lab_pin.sym} 280 -600 0 0 {name=l6 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 320 -570 0 0 {name=l7 sig_type=std_logic lab=outp_load}
C {lab_pin.sym} 320 -600 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {load: twice the CMFB diode, 8 of its 8 um fingers, 4 vbn units of current} 340 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -450 0 0 {name=MPCP l=0.5u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -480 0 0 {name=l9 sig_type=std_logic lab=outn_load}
C {lab_pin.sym} -320 -450 0 0 {name=l10 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -280 -420 0 0 {name=l11 sig_type=std_logic lab=outn}
C {lab_pin.sym} -280 -450 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {PMOS cascode, short L for low cap, at the load density} -260 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -450 0 0 {name=MPCN l=0.5u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 0 {name=l13 sig_type=std_logic lab=outp_load}
C {lab_pin.sym} 280 -450 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 320 -420 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -450 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {PMOS cascode, short L for low cap, at the load density} 340 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -300 0 0 {name=MNCP l=0.5u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} -320 -300 0 0 {name=l18 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -280 -270 0 0 {name=l19 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -280 -300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {NMOS cascode, Vdsat 0.2 V} -260 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MNCN l=0.5u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 -300 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 320 -270 0 0 {name=l23 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 320 -300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {NMOS cascode, Vdsat 0.2 V} 340 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -150 0 0 {name=MINP l=1u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 0 {name=l25 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -320 -150 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} -280 -120 0 0 {name=l27 sig_type=std_logic lab=source_p}
C {lab_pin.sym} -280 -150 0 0 {name=l28 sig_type=std_logic lab=vss}
T {input: 8 fingers of 4 um at 4 units, narrow so that Gm and the trimmed codes stay where 3 units put them} -260 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=MINN l=1u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l29 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 280 -150 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -120 0 0 {name=l31 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 320 -150 0 0 {name=l32 sig_type=std_logic lab=vss}
T {input: 8 fingers of 4 um at 4 units, narrow so that Gm and the trimmed codes stay where 3 units put them} 340 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=MTP l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l33 sig_type=std_logic lab=source_p}
C {lab_pin.sym} -320 100 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -280 130 0 0 {name=l35 sig_type=std_logic lab=tail_source_p}
C {lab_pin.sym} -280 100 0 0 {name=l36 sig_type=std_logic lab=vss}
T {tail: 8 fingers of the vbn diode, 4 units, so the low codes keep IM3 under -50 dBc} -260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MTN l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l37 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 280 100 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 130 0 0 {name=l39 sig_type=std_logic lab=tail_source_n}
C {lab_pin.sym} 320 100 0 0 {name=l40 sig_type=std_logic lab=vss}
T {tail: 8 fingers of the vbn diode, 4 units, so the low codes keep IM3 under -50 dBc} 340 110 0 0 0.2 0.2 {}
C {trim_dac.sym} 0 100 0 0 {name=XRDEG}
C {lab_pin.sym} 100 -20 0 0 {name=l41 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 100 0 0 0 {name=l42 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 100 20 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -20 0 0 {name=l44 sig_type=std_logic lab=trim4}
C {lab_pin.sym} -100 80 0 0 {name=l45 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} -100 0 0 0 {name=l46 sig_type=std_logic lab=trim3}
C {lab_pin.sym} -100 100 0 0 {name=l47 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} -100 20 0 0 {name=l48 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -100 120 0 0 {name=l49 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} -100 40 0 0 {name=l50 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -100 140 0 0 {name=l51 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} -100 60 0 0 {name=l52 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -100 160 0 0 {name=l53 sig_type=std_logic lab=trimb0}
T {Rdeg, same code and unit as Rb} -60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -680 0 0 {name=RLP w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -500 -710 0 0 {name=lr1a sig_type=std_logic lab=vdda}
C {lab_pin.sym} -500 -650 0 0 {name=lr1b sig_type=std_logic lab=load_source_n}
T {load degeneration, one unit per two fingers as in the CMFB diode} -480 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -680 0 0 {name=RLN w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 500 -710 0 0 {name=lr2a sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 -650 0 0 {name=lr2b sig_type=std_logic lab=load_source_p}
T {load degeneration, one unit per two fingers as in the CMFB diode} 520 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 200 0 0 {name=RTP w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -500 170 0 0 {name=lr3a sig_type=std_logic lab=tail_source_p}
C {lab_pin.sym} -500 230 0 0 {name=lr3b sig_type=std_logic lab=vss}
T {tail degeneration, one unit per two fingers as in the vbn diode} -480 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=RTN w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 500 170 0 0 {name=lr4a sig_type=std_logic lab=tail_source_n}
C {lab_pin.sym} 500 230 0 0 {name=lr4b sig_type=std_logic lab=vss}
T {tail degeneration, one unit per two fingers as in the vbn diode} 520 190 0 0 0.2 0.2 {}
