v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -800 -400 0 0 {name=p1 lab=vcm}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=vbn}
C {ipin.sym} -800 -320 0 0 {name=p5 lab=pd}
C {ipin.sym} -800 -280 0 0 {name=p6 lab=pd_b}
C {iopin.sym} -800 -240 0 0 {name=p3 lab=vdda}
C {iopin.sym} -800 -200 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -300 0 0 {name=MP1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} -380 -270 0 1 {name=l3 lab=pgate}
C {lab_pin.sym} -380 -300 0 1 {name=l4 lab=vdda}
T {one 10 um finger at half a unit, so MP2 copies it one to one} -340 -310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 0 0 0 {name=M1 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l5 lab=pgate}
C {lab_pin.sym} -420 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} -380 30 0 1 {name=l7 lab=vbn_source}
C {lab_pin.sym} -380 0 0 1 {name=l8 lab=vss}
T {half a vbn unit, one of its 5 um fingers} -340 -10 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vdda}
T {half a unit} 60 -310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=vcm}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=vss}
T {input replica, one OTA input finger at half a unit, the OTA input density} 60 -110 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M3 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=vss}
T {wide diode, sets the tail node about one threshold up} 60 90 0 0 0.20 0.20 {}
T {VCM = tail + Vgs(input), so the OTA tail keeps about one threshold of Vds} -400 250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 400 -70 0 1 {name=l22 lab=vss}
T {about 2.4 pF} 440 -110 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 100 0 0 {name=RB1 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 70 0 0 {name=lr1a sig_type=std_logic lab=vbn_source}
C {lab_pin.sym} -300 130 0 0 {name=lr1b sig_type=std_logic lab=vbn_source_mid}
T {twice the vbn diode degeneration, for its one finger} -280 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=RB2 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 70 0 0 {name=lr2a sig_type=std_logic lab=vbn_source_mid}
C {lab_pin.sym} -200 130 0 0 {name=lr2b sig_type=std_logic lab=vss}
T {power-down: pd high (pd_b low) holds vcm and the mirror gate at their off rails} -400 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 500 0 0 {name=MPD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 470 0 0 {name=lpd1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -420 500 0 0 {name=lpd2 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -380 530 0 0 {name=lpd3 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -380 500 0 0 {name=lpd4 sig_type=std_logic lab=vdda}
T {pgate to vdda: MP1 and MP2 off, M1 is off with vbn low} -340 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MPD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=lpd5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 500 0 0 {name=lpd6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 530 0 0 {name=lpd7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=lpd8 sig_type=std_logic lab=vss}
T {vcm to vss, C1 drained} 60 510 0 0 0.2 0.2 {}
