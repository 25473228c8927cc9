v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -800 0 0 {name=p1 lab=trim4}
C {ipin.sym} -1400 -760 0 0 {name=p2 lab=trim3}
C {ipin.sym} -1400 -720 0 0 {name=p3 lab=trim2}
C {ipin.sym} -1400 -680 0 0 {name=p4 lab=trim1}
C {ipin.sym} -1400 -640 0 0 {name=p5 lab=trim0}
C {ipin.sym} -1400 -600 0 0 {name=p6 lab=trimb4}
C {ipin.sym} -1400 -560 0 0 {name=p7 lab=trimb3}
C {ipin.sym} -1400 -520 0 0 {name=p8 lab=trimb2}
C {ipin.sym} -1400 -480 0 0 {name=p9 lab=trimb1}
C {ipin.sym} -1400 -440 0 0 {name=p10 lab=trimb0}
C {opin.sym} -1400 -360 0 0 {name=p11 lab=vbn}
C {opin.sym} -1400 -320 0 0 {name=p12 lab=vbnc}
C {opin.sym} -1400 -280 0 0 {name=p13 lab=vbpc}
C {opin.sym} -1400 -240 0 0 {name=p14 lab=itest}
C {ipin.sym} -1400 -200 0 0 {name=p17 lab=pd}
C {ipin.sym} -1400 -160 0 0 {name=p18 lab=pd_b}
C {iopin.sym} -1400 -120 0 0 {name=p15 lab=vdda}
C {iopin.sym} -1400 -80 0 0 {name=p16 lab=vss}
T {K = 4 beta multiplier, Rb is one trim_dac so gm(M1) = 1/(n Rb) tracks every Rdeg} -1000 -820 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -600 0 0 {name=MP1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -630 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -1020 -600 0 0 {name=l2 lab=pg}
C {lab_pin.sym} -980 -570 0 1 {name=l3 lab=n1}
C {lab_pin.sym} -980 -600 0 1 {name=l4 lab=vdda}
T {core mirror, every copy has this size} -940 -610 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -600 0 0 {name=MP2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -630 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} -720 -600 0 0 {name=l6 lab=pg}
C {lab_pin.sym} -680 -570 0 1 {name=l7 lab=pg}
C {lab_pin.sym} -680 -600 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -300 0 0 {name=M1 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -330 0 1 {name=l9 lab=n1}
C {lab_pin.sym} -1020 -300 0 0 {name=l10 lab=n1}
C {lab_pin.sym} -980 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -980 -300 0 1 {name=l12 lab=vss}
T {diode, 16u sets about 50 uA at mid code, OTA input at the same density} -940 -310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -300 0 0 {name=M2 l=1u w=64u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -330 0 1 {name=l13 lab=pg}
C {lab_pin.sym} -720 -300 0 0 {name=l14 lab=n1}
C {lab_pin.sym} -680 -270 0 1 {name=l15 lab=rs}
C {lab_pin.sym} -680 -300 0 1 {name=l16 lab=vss}
T {K = 4, four fingers of M1} -640 -310 0 0 0.20 0.20 {}
C {trim_dac.sym} -500 -100 0 0 {name=xrb }
C {lab_pin.sym} -600 -220 0 0 {name=l17 lab=trim4}
C {lab_pin.sym} -600 -200 0 0 {name=l18 lab=trim3}
C {lab_pin.sym} -600 -180 0 0 {name=l19 lab=trim2}
C {lab_pin.sym} -600 -160 0 0 {name=l20 lab=trim1}
C {lab_pin.sym} -600 -140 0 0 {name=l21 lab=trim0}
C {lab_pin.sym} -600 -120 0 0 {name=l22 lab=trimb4}
C {lab_pin.sym} -600 -100 0 0 {name=l23 lab=trimb3}
C {lab_pin.sym} -600 -80 0 0 {name=l24 lab=trimb2}
C {lab_pin.sym} -600 -60 0 0 {name=l25 lab=trimb1}
C {lab_pin.sym} -600 -40 0 0 {name=l26 lab=trimb0}
C {lab_pin.sym} -400 -220 0 1 {name=l27 lab=rs}
C {lab_pin.sym} -400 -200 0 1 {name=l28 lab=vss}
C {lab_pin.sym} -400 -180 0 1 {name=l29 lab=vss}
T {Rb} -560 -260 0 0 0.20 0.20 {}
T {start-up: with the core off, pcas floats up near vdda and MS1 pulls pg down into n1. Running, pcas sits below n1 plus a threshold} -1000 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 300 0 0 {name=MS1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 270 0 1 {name=l30 lab=pg}
C {lab_pin.sym} -1020 300 0 0 {name=l31 lab=pcas}
C {lab_pin.sym} -980 330 0 1 {name=l32 lab=n1}
C {lab_pin.sym} -980 300 0 1 {name=l33 lab=vss}
T {long and narrow, so it leaks only nA when running} -940 290 0 0 0.20 0.20 {}
T {pcas: one mirror and one cascode Vsg below vdda, so every copy runs at the Vsd of MP2} -300 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -600 0 0 {name=MP3 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} -320 -600 0 0 {name=l35 lab=pk}
C {lab_pin.sym} -280 -570 0 1 {name=l36 lab=pk}
C {lab_pin.sym} -280 -600 0 1 {name=l37 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -450 0 0 {name=MP4 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -480 0 1 {name=l38 lab=pk}
C {lab_pin.sym} -320 -450 0 0 {name=l39 lab=pcas}
C {lab_pin.sym} -280 -420 0 1 {name=l40 lab=pstring}
C {lab_pin.sym} -280 -450 0 1 {name=l41 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -250 0 0 {name=M3 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -280 0 1 {name=l42 lab=pcas}
C {lab_pin.sym} -320 -250 0 0 {name=l43 lab=n1}
C {lab_pin.sym} -280 -220 0 1 {name=l44 lab=vss}
C {lab_pin.sym} -280 -250 0 1 {name=l45 lab=vss}
T {copy of M1} -240 -260 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -600 0 0 {name=MP5 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 80 -600 0 0 {name=l47 lab=pg}
C {lab_pin.sym} 120 -570 0 1 {name=l48 lab=pn}
C {lab_pin.sym} 120 -600 0 1 {name=l49 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -450 0 0 {name=MP6 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 1 {name=l50 lab=pn}
C {lab_pin.sym} 80 -450 0 0 {name=l51 lab=pcas}
C {lab_pin.sym} 120 -420 0 1 {name=l52 lab=vbn}
C {lab_pin.sym} 120 -450 0 1 {name=l53 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -250 0 0 {name=M4 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l54 lab=vbn}
C {lab_pin.sym} 80 -250 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 120 -220 0 1 {name=l56 lab=vbn_source}
C {lab_pin.sym} 120 -250 0 1 {name=l57 lab=vss}
T {vbn unit, two 5 um fingers that every tail repeats} 160 -260 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -600 0 0 {name=MP7 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 480 -600 0 0 {name=l59 lab=pg}
C {lab_pin.sym} 520 -570 0 1 {name=l60 lab=vbnc}
C {lab_pin.sym} 520 -600 0 1 {name=l61 lab=vdda}
T {no cascode, vbnc is too high for one; one of the core fingers, half a unit} 560 -610 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -350 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -380 0 1 {name=l62 lab=vbnc}
C {lab_pin.sym} 480 -350 0 0 {name=l63 lab=vbnc}
C {lab_pin.sym} 520 -320 0 1 {name=l64 lab=nx}
C {lab_pin.sym} 520 -350 0 1 {name=l65 lab=vss}
T {OTA cascode replica, half width at half a unit} 560 -360 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l66 lab=nx}
C {lab_pin.sym} 480 -200 0 0 {name=l67 lab=nx}
C {lab_pin.sym} 520 -170 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=l69 lab=vss}
T {sets the input drain level} 560 -210 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=MP8 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l70 lab=vbpc_source}
C {lab_pin.sym} 880 -600 0 0 {name=l71 lab=vbpc}
C {lab_pin.sym} 920 -570 0 1 {name=l72 lab=vbpc}
C {lab_pin.sym} 920 -600 0 1 {name=l73 lab=vdda}
T {weak diode, leaves the OTA load its Vsd} 960 -610 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=M7 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l74 lab=vbpc}
C {lab_pin.sym} 880 -300 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 920 -270 0 1 {name=l76 lab=vbpc_tail}
C {lab_pin.sym} 920 -300 0 1 {name=l77 lab=vss}
T {one finger of the vbn diode, half a unit, on twice its degeneration} 960 -310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -600 0 0 {name=MP9 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l78 lab=vdda}
C {lab_pin.sym} 1280 -600 0 0 {name=l79 lab=pg}
C {lab_pin.sym} 1320 -570 0 1 {name=l80 lab=pt}
C {lab_pin.sym} 1320 -600 0 1 {name=l81 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -450 0 0 {name=MP10 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -480 0 1 {name=l82 lab=pt}
C {lab_pin.sym} 1280 -450 0 0 {name=l83 lab=pcas}
C {lab_pin.sym} 1320 -420 0 1 {name=l84 lab=itest}
C {lab_pin.sym} 1320 -450 0 1 {name=l85 lab=vdda}
T {1:1 copy to the test bus} 1360 -460 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -250 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1500 -280 0 1 {name=l86 lab=vbn}
C {lab_pin.sym} 1500 -220 0 1 {name=l87 lab=vss}
T {20 pF on vbn: the tail gates' ripple from the supply sets PSRR at 10 MHz} 1540 -260 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=RB4 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -180 0 0 {name=lr1a sig_type=std_logic lab=vbn_source}
C {lab_pin.sym} 200 -120 0 0 {name=lr1b sig_type=std_logic lab=vss}
T {one degeneration unit, as every tail} 220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -700 0 0 {name=RP8 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -730 0 0 {name=lr2a sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 -670 0 0 {name=lr2b sig_type=std_logic lab=vbpc_source}
T {lowers vbpc with the loads degeneration drop, about three quarters of it} 1020 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -150 0 0 {name=RP7A w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -180 0 0 {name=rp7aa sig_type=std_logic lab=vbpc_tail}
C {lab_pin.sym} 1000 -120 0 0 {name=rp7ab sig_type=std_logic lab=vbpc_tail_mid}
C {sg13g2_pr/rppd.sym} 1100 -150 0 0 {name=RP7B w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -180 0 0 {name=rp7ba sig_type=std_logic lab=vbpc_tail_mid}
C {lab_pin.sym} 1100 -120 0 0 {name=rp7bb sig_type=std_logic lab=vss}
T {power-down: pd high (pd_b low) stops the core and the start-up and holds every bias at its off rail} -1000 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 600 0 0 {name=MPD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -980 570 0 0 {name=lpd1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1020 600 0 0 {name=lpd2 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -980 630 0 0 {name=lpd3 sig_type=std_logic lab=pg}
C {lab_pin.sym} -980 600 0 0 {name=lpd4 sig_type=std_logic lab=vdda}
T {pg to vdda: every mirror copy off} -940 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 600 0 0 {name=MPD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 570 0 0 {name=lpd5 sig_type=std_logic lab=n1}
C {lab_pin.sym} -220 600 0 0 {name=lpd6 sig_type=std_logic lab=pd}
C {lab_pin.sym} -180 630 0 0 {name=lpd7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 600 0 0 {name=lpd8 sig_type=std_logic lab=vss}
T {n1 to vss: M1 to M3 off, and MS1 has no source to pull pg into} -140 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MPD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=lpd9 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 580 600 0 0 {name=lpd10 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 630 0 0 {name=lpd11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=lpd12 sig_type=std_logic lab=vss}
T {pcas to vss: MS1 off, so start-up cannot fight MPD1} 660 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 800 0 0 {name=MPD4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 770 0 0 {name=lpd13 sig_type=std_logic lab=pstring}
C {lab_pin.sym} -1020 800 0 0 {name=lpd14 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -980 830 0 0 {name=lpd15 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -980 800 0 0 {name=lpd16 sig_type=std_logic lab=vss}
T {opens the MP3 MP4 string, else MPD3 draws tens of uA through it. Running, it drops 15 to 30 mV on the MP4 drain only, which moves pcas by under 0.1 mV} -940 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 800 0 0 {name=MPD5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 770 0 0 {name=lpd17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -220 800 0 0 {name=lpd18 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -180 830 0 0 {name=lpd19 sig_type=std_logic lab=pstring}
C {lab_pin.sym} -180 800 0 0 {name=lpd20 sig_type=std_logic lab=vdda}
T {holds the opened string at vdda, so MP3 and MP4 carry nothing} -140 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MPD6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=lpd21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 800 0 0 {name=lpd22 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 830 0 0 {name=lpd23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=lpd24 sig_type=std_logic lab=vss}
T {vbn to vss: every tail off, C1 drained} 660 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 1000 0 0 {name=MPD7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 970 0 0 {name=lpd25 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -1020 1000 0 0 {name=lpd26 sig_type=std_logic lab=pd}
C {lab_pin.sym} -980 1030 0 0 {name=lpd27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 1000 0 0 {name=lpd28 sig_type=std_logic lab=vss}
T {vbnc to vss: every NMOS cascode off} -940 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 1000 0 0 {name=MPD8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 970 0 0 {name=lpd29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -220 1000 0 0 {name=lpd30 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -180 1030 0 0 {name=lpd31 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -180 1000 0 0 {name=lpd32 sig_type=std_logic lab=vdda}
T {vbpc to vdda: every PMOS cascode off} -140 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MPD9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=lpd33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 1000 0 0 {name=lpd34 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 620 1030 0 0 {name=lpd35 sig_type=std_logic lab=itest}
C {lab_pin.sym} 620 1000 0 0 {name=lpd36 sig_type=std_logic lab=vdda}
T {itest to vdda behind the off test gate, and MP10 takes pt there too} 660 1010 0 0 0.2 0.2 {}
T {wake-up kick: for about 20 ns after pd falls MK1 and MK2 pull pg down, so the core starts at once. MS1 alone took 0.95 us from the grounded pcas at slow_cold} -1000 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 1300 0 0 {name=MK1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 1270 0 0 {name=lk1 sig_type=std_logic lab=pg}
C {lab_pin.sym} -1020 1300 0 0 {name=lk2 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -980 1330 0 0 {name=lk3 sig_type=std_logic lab=kick_mid}
C {lab_pin.sym} -980 1300 0 0 {name=lk4 sig_type=std_logic lab=vss}
T {on once pd is low} -940 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 1450 0 0 {name=MK2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 1420 0 0 {name=lk5 sig_type=std_logic lab=kick_mid}
C {lab_pin.sym} -1020 1450 0 0 {name=lk6 sig_type=std_logic lab=pd_late}
C {lab_pin.sym} -980 1480 0 0 {name=lk7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 1450 0 0 {name=lk8 sig_type=std_logic lab=vss}
T {on while pd_late is still high} -940 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1450 0 0 {name=CK model=cap_cmim w=8.25e-6 l=8.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1420 0 0 {name=lk9 sig_type=std_logic lab=pd_late}
C {lab_pin.sym} 600 1480 0 0 {name=lk10 sig_type=std_logic lab=vss}
T {one node MIM unit, 100 kOhm to pd, so pd_late follows pd about 10 ns late and no current flows at rest} 620 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 1650 0 0 {name=RK1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 1620 0 0 {name=lk11 sig_type=std_logic lab=pd}
C {lab_pin.sym} -1000 1680 0 0 {name=lk12 sig_type=std_logic lab=kick1}
C {sg13g2_pr/rppd.sym} -840 1650 0 0 {name=RK2 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -840 1620 0 0 {name=lk13 sig_type=std_logic lab=kick1}
C {lab_pin.sym} -840 1680 0 0 {name=lk14 sig_type=std_logic lab=kick2}
C {sg13g2_pr/rppd.sym} -680 1650 0 0 {name=RK3 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -680 1620 0 0 {name=lk15 sig_type=std_logic lab=kick2}
C {lab_pin.sym} -680 1680 0 0 {name=lk16 sig_type=std_logic lab=kick3}
C {sg13g2_pr/rppd.sym} -520 1650 0 0 {name=RK4 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -520 1620 0 0 {name=lk17 sig_type=std_logic lab=kick3}
C {lab_pin.sym} -520 1680 0 0 {name=lk18 sig_type=std_logic lab=kick4}
C {sg13g2_pr/rppd.sym} -360 1650 0 0 {name=RK5 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -360 1620 0 0 {name=lk19 sig_type=std_logic lab=kick4}
C {lab_pin.sym} -360 1680 0 0 {name=lk20 sig_type=std_logic lab=kick5}
C {sg13g2_pr/rppd.sym} -200 1650 0 0 {name=RK6 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 1620 0 0 {name=lk21 sig_type=std_logic lab=kick5}
C {lab_pin.sym} -200 1680 0 0 {name=lk22 sig_type=std_logic lab=kick6}
C {sg13g2_pr/rppd.sym} -40 1650 0 0 {name=RK7 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 1620 0 0 {name=lk23 sig_type=std_logic lab=kick6}
C {lab_pin.sym} -40 1680 0 0 {name=lk24 sig_type=std_logic lab=kick7}
C {sg13g2_pr/rppd.sym} 120 1650 0 0 {name=RK8 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1620 0 0 {name=lk25 sig_type=std_logic lab=kick7}
C {lab_pin.sym} 120 1680 0 0 {name=lk26 sig_type=std_logic lab=kick8}
C {sg13g2_pr/rppd.sym} 280 1650 0 0 {name=RK9 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 1620 0 0 {name=lk27 sig_type=std_logic lab=kick8}
C {lab_pin.sym} 280 1680 0 0 {name=lk28 sig_type=std_logic lab=kick9}
C {sg13g2_pr/rppd.sym} 440 1650 0 0 {name=RK10 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1620 0 0 {name=lk29 sig_type=std_logic lab=kick9}
C {lab_pin.sym} 440 1680 0 0 {name=lk30 sig_type=std_logic lab=pd_late}
