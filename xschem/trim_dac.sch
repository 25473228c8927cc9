v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1400 0 0 {name=p1 lab=a}
C {iopin.sym} -1400 -1360 0 0 {name=p2 lab=b}
C {ipin.sym} -1400 -1320 0 0 {name=p3 lab=trim4}
C {ipin.sym} -1400 -1280 0 0 {name=p4 lab=trim3}
C {ipin.sym} -1400 -1240 0 0 {name=p5 lab=trim2}
C {ipin.sym} -1400 -1200 0 0 {name=p6 lab=trim1}
C {ipin.sym} -1400 -1160 0 0 {name=p7 lab=trim0}
C {ipin.sym} -1400 -1120 0 0 {name=p8 lab=trimb4}
C {ipin.sym} -1400 -1080 0 0 {name=p9 lab=trimb3}
C {ipin.sym} -1400 -1040 0 0 {name=p10 lab=trimb2}
C {ipin.sym} -1400 -1000 0 0 {name=p11 lab=trimb1}
C {ipin.sym} -1400 -960 0 0 {name=p12 lab=trimb0}
C {iopin.sym} -1400 -920 0 0 {name=p13 lab=vss}
C {sg13g2_pr/rppd.sym} -1000 -800 0 0 {name=Rmain_fixed_a_1[3:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 -830 0 1 {name=l1 lab=a,a_main_fixed1_1,a_main_fixed1_2,a_main_fixed1_3}
C {lab_pin.sym} -1000 -770 0 1 {name=l2 lab=a_main_fixed1_1,a_main_fixed1_2,a_main_fixed1_3,a_main_fixed1}
C {sg13g2_pr/rppd.sym} -840 -800 0 0 {name=Rmain_fixed_a_2[1:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -840 -830 0 1 {name=l3 lab=a_main_fixed1}
C {lab_pin.sym} -840 -770 0 1 {name=l4 lab=a_main_fixed2}
C {sg13g2_pr/rppd.sym} -680 -800 0 0 {name=Rmain_fixed_a_3[7:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -680 -830 0 1 {name=l5 lab=a_main_fixed2}
C {lab_pin.sym} -680 -770 0 1 {name=l6 lab=a_main_bit3}
C {sg13g2_pr/rppd.sym} -520 -800 0 0 {name=Rmain_bit3_a w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -520 -830 0 1 {name=l7 lab=a_main_bit3}
C {lab_pin.sym} -520 -770 0 1 {name=l8 lab=a_main_segment3}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 -800 0 0 {name=Mmain_series3_a l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -340 -830 0 1 {name=l9 lab=a_main_segment3}
C {lab_pin.sym} -380 -800 0 0 {name=l10 lab=trimb3}
C {lab_pin.sym} -340 -770 0 1 {name=l11 lab=a_main_bit2}
C {lab_pin.sym} -340 -800 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 -640 0 0 {name=Mmain_bypass3_a l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -340 -670 0 1 {name=l13 lab=a_main_bit3}
C {lab_pin.sym} -380 -640 0 0 {name=l14 lab=trim3}
C {lab_pin.sym} -340 -610 0 1 {name=l15 lab=a_main_bit2}
C {lab_pin.sym} -340 -640 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -800 0 0 {name=Rmain_bit2_a[1:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -830 0 1 {name=l17 lab=a_main_bit2}
C {lab_pin.sym} -200 -770 0 1 {name=l18 lab=a_main_segment2}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 -800 0 0 {name=Mmain_series2_a l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -830 0 1 {name=l19 lab=a_main_segment2}
C {lab_pin.sym} -60 -800 0 0 {name=l20 lab=trimb2}
C {lab_pin.sym} -20 -770 0 1 {name=l21 lab=a_main_bit1}
C {lab_pin.sym} -20 -800 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 -640 0 0 {name=Mmain_bypass2_a l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -670 0 1 {name=l23 lab=a_main_bit2}
C {lab_pin.sym} -60 -640 0 0 {name=l24 lab=trim2}
C {lab_pin.sym} -20 -610 0 1 {name=l25 lab=a_main_bit1}
C {lab_pin.sym} -20 -640 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 120 -800 0 0 {name=Rmain_bit1_a[3:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -830 0 1 {name=l27 lab=a_main_bit1}
C {lab_pin.sym} 120 -770 0 1 {name=l28 lab=a_main_segment1}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -800 0 0 {name=Mmain_series1_a l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -830 0 1 {name=l29 lab=a_main_segment1}
C {lab_pin.sym} 260 -800 0 0 {name=l30 lab=trimb1}
C {lab_pin.sym} 300 -770 0 1 {name=l31 lab=a_main_bit0}
C {lab_pin.sym} 300 -800 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -640 0 0 {name=Mmain_bypass1_a l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -670 0 1 {name=l33 lab=a_main_bit1}
C {lab_pin.sym} 260 -640 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} 300 -610 0 1 {name=l35 lab=a_main_bit0}
C {lab_pin.sym} 300 -640 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 440 -800 0 0 {name=Rmain_bit0_a[7:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -830 0 1 {name=l37 lab=a_main_bit0}
C {lab_pin.sym} 440 -770 0 1 {name=l38 lab=a_main_segment0}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -800 0 0 {name=Mmain_series0_a l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=l39 lab=a_main_segment0}
C {lab_pin.sym} 580 -800 0 0 {name=l40 lab=trimb0}
C {lab_pin.sym} 620 -770 0 1 {name=l41 lab=mid}
C {lab_pin.sym} 620 -800 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -640 0 0 {name=Mmain_bypass0_a l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l43 lab=a_main_bit0}
C {lab_pin.sym} 580 -640 0 0 {name=l44 lab=trim0}
C {lab_pin.sym} 620 -610 0 1 {name=l45 lab=mid}
C {lab_pin.sym} 620 -640 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -400 0 0 {name=Mcopy_on_a l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -430 0 1 {name=l47 lab=a}
C {lab_pin.sym} -1020 -400 0 0 {name=l48 lab=trim4}
C {lab_pin.sym} -980 -370 0 1 {name=l49 lab=a_copy_on}
C {lab_pin.sym} -980 -400 0 1 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} -840 -400 0 0 {name=Rcopy_fixed_a_1[10:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -840 -430 0 1 {name=l51 lab=a_copy_on,a_copy_fixed1_1,a_copy_fixed1_2,a_copy_fixed1_3,a_copy_fixed1_4,a_copy_fixed1_5,a_copy_fixed1_6,a_copy_fixed1_7,a_copy_fixed1_8,a_copy_fixed1_9,a_copy_fixed1_10}
C {lab_pin.sym} -840 -370 0 1 {name=l52 lab=a_copy_fixed1_1,a_copy_fixed1_2,a_copy_fixed1_3,a_copy_fixed1_4,a_copy_fixed1_5,a_copy_fixed1_6,a_copy_fixed1_7,a_copy_fixed1_8,a_copy_fixed1_9,a_copy_fixed1_10,a_copy_fixed1}
C {sg13g2_pr/rppd.sym} -680 -400 0 0 {name=Rcopy_fixed_a_2[1:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -680 -430 0 1 {name=l53 lab=a_copy_fixed1}
C {lab_pin.sym} -680 -370 0 1 {name=l54 lab=a_copy_fixed2}
C {sg13g2_pr/rppd.sym} -520 -400 0 0 {name=Rcopy_fixed_a_3[3:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -520 -430 0 1 {name=l55 lab=a_copy_fixed2}
C {lab_pin.sym} -520 -370 0 1 {name=l56 lab=a_copy_bit3}
C {sg13g2_pr/rppd.sym} -360 -400 0 0 {name=Rcopy_bit3_a_1[1:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -360 -430 0 1 {name=l57 lab=a_copy_bit3,a_copy_bit3_1_1}
C {lab_pin.sym} -360 -370 0 1 {name=l58 lab=a_copy_bit3_1_1,a_copy_bit3_1}
C {sg13g2_pr/rppd.sym} -200 -400 0 0 {name=Rcopy_bit3_a_2[1:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -430 0 1 {name=l59 lab=a_copy_bit3_1}
C {lab_pin.sym} -200 -370 0 1 {name=l60 lab=a_copy_segment3}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 -400 0 0 {name=Mcopy_series3_a l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -430 0 1 {name=l61 lab=a_copy_segment3}
C {lab_pin.sym} -60 -400 0 0 {name=l62 lab=trimb3}
C {lab_pin.sym} -20 -370 0 1 {name=l63 lab=a_copy_bit2}
C {lab_pin.sym} -20 -400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 -240 0 0 {name=Mcopy_bypass3_a l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -270 0 1 {name=l65 lab=a_copy_bit3}
C {lab_pin.sym} -60 -240 0 0 {name=l66 lab=trim3}
C {lab_pin.sym} -20 -210 0 1 {name=l67 lab=a_copy_bit2}
C {lab_pin.sym} -20 -240 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 120 -400 0 0 {name=Rcopy_bit2_a_1 w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -430 0 1 {name=l69 lab=a_copy_bit2}
C {lab_pin.sym} 120 -370 0 1 {name=l70 lab=a_copy_bit2_1}
C {sg13g2_pr/rppd.sym} 280 -400 0 0 {name=Rcopy_bit2_a_2[3:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -430 0 1 {name=l71 lab=a_copy_bit2_1}
C {lab_pin.sym} 280 -370 0 1 {name=l72 lab=a_copy_segment2}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -400 0 0 {name=Mcopy_series2_a l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -430 0 1 {name=l73 lab=a_copy_segment2}
C {lab_pin.sym} 420 -400 0 0 {name=l74 lab=trimb2}
C {lab_pin.sym} 460 -370 0 1 {name=l75 lab=a_copy_bit1}
C {lab_pin.sym} 460 -400 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -240 0 0 {name=Mcopy_bypass2_a l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -270 0 1 {name=l77 lab=a_copy_bit2}
C {lab_pin.sym} 420 -240 0 0 {name=l78 lab=trim2}
C {lab_pin.sym} 460 -210 0 1 {name=l79 lab=a_copy_bit1}
C {lab_pin.sym} 460 -240 0 1 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=Rcopy_bit1_a_1[1:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 1 {name=l81 lab=a_copy_bit1}
C {lab_pin.sym} 600 -370 0 1 {name=l82 lab=a_copy_bit1_1}
C {sg13g2_pr/rppd.sym} 760 -400 0 0 {name=Rcopy_bit1_a_2[7:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -430 0 1 {name=l83 lab=a_copy_bit1_1}
C {lab_pin.sym} 760 -370 0 1 {name=l84 lab=a_copy_segment1}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -400 0 0 {name=Mcopy_series1_a l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -430 0 1 {name=l85 lab=a_copy_segment1}
C {lab_pin.sym} 900 -400 0 0 {name=l86 lab=trimb1}
C {lab_pin.sym} 940 -370 0 1 {name=l87 lab=a_copy_bit0}
C {lab_pin.sym} 940 -400 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -240 0 0 {name=Mcopy_bypass1_a l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -270 0 1 {name=l89 lab=a_copy_bit1}
C {lab_pin.sym} 900 -240 0 0 {name=l90 lab=trim1}
C {lab_pin.sym} 940 -210 0 1 {name=l91 lab=a_copy_bit0}
C {lab_pin.sym} 940 -240 0 1 {name=l92 lab=vss}
C {sg13g2_pr/rppd.sym} 1080 -400 0 0 {name=Rcopy_bit0_a_1[3:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -430 0 1 {name=l93 lab=a_copy_bit0}
C {lab_pin.sym} 1080 -370 0 1 {name=l94 lab=a_copy_bit0_1}
C {sg13g2_pr/rppd.sym} 1240 -400 0 0 {name=Rcopy_bit0_a_2[15:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -430 0 1 {name=l95 lab=a_copy_bit0_1}
C {lab_pin.sym} 1240 -370 0 1 {name=l96 lab=a_copy_segment0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -400 0 0 {name=Mcopy_series0_a l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l97 lab=a_copy_segment0}
C {lab_pin.sym} 1380 -400 0 0 {name=l98 lab=trimb0}
C {lab_pin.sym} 1420 -370 0 1 {name=l99 lab=mid}
C {lab_pin.sym} 1420 -400 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -240 0 0 {name=Mcopy_bypass0_a l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l101 lab=a_copy_bit0}
C {lab_pin.sym} 1380 -240 0 0 {name=l102 lab=trim0}
C {lab_pin.sym} 1420 -210 0 1 {name=l103 lab=mid}
C {lab_pin.sym} 1420 -240 0 1 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} -1000 200 0 0 {name=Rmain_fixed_b_1[3:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 170 0 1 {name=l105 lab=b,b_main_fixed1_1,b_main_fixed1_2,b_main_fixed1_3}
C {lab_pin.sym} -1000 230 0 1 {name=l106 lab=b_main_fixed1_1,b_main_fixed1_2,b_main_fixed1_3,b_main_fixed1}
C {sg13g2_pr/rppd.sym} -840 200 0 0 {name=Rmain_fixed_b_2[1:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -840 170 0 1 {name=l107 lab=b_main_fixed1}
C {lab_pin.sym} -840 230 0 1 {name=l108 lab=b_main_fixed2}
C {sg13g2_pr/rppd.sym} -680 200 0 0 {name=Rmain_fixed_b_3[7:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -680 170 0 1 {name=l109 lab=b_main_fixed2}
C {lab_pin.sym} -680 230 0 1 {name=l110 lab=b_main_bit3}
C {sg13g2_pr/rppd.sym} -520 200 0 0 {name=Rmain_bit3_b w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -520 170 0 1 {name=l111 lab=b_main_bit3}
C {lab_pin.sym} -520 230 0 1 {name=l112 lab=b_main_segment3}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 200 0 0 {name=Mmain_series3_b l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -340 170 0 1 {name=l113 lab=b_main_segment3}
C {lab_pin.sym} -380 200 0 0 {name=l114 lab=trimb3}
C {lab_pin.sym} -340 230 0 1 {name=l115 lab=b_main_bit2}
C {lab_pin.sym} -340 200 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 360 0 0 {name=Mmain_bypass3_b l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -340 330 0 1 {name=l117 lab=b_main_bit3}
C {lab_pin.sym} -380 360 0 0 {name=l118 lab=trim3}
C {lab_pin.sym} -340 390 0 1 {name=l119 lab=b_main_bit2}
C {lab_pin.sym} -340 360 0 1 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} -200 200 0 0 {name=Rmain_bit2_b[1:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 170 0 1 {name=l121 lab=b_main_bit2}
C {lab_pin.sym} -200 230 0 1 {name=l122 lab=b_main_segment2}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 200 0 0 {name=Mmain_series2_b l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 170 0 1 {name=l123 lab=b_main_segment2}
C {lab_pin.sym} -60 200 0 0 {name=l124 lab=trimb2}
C {lab_pin.sym} -20 230 0 1 {name=l125 lab=b_main_bit1}
C {lab_pin.sym} -20 200 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 360 0 0 {name=Mmain_bypass2_b l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 330 0 1 {name=l127 lab=b_main_bit2}
C {lab_pin.sym} -60 360 0 0 {name=l128 lab=trim2}
C {lab_pin.sym} -20 390 0 1 {name=l129 lab=b_main_bit1}
C {lab_pin.sym} -20 360 0 1 {name=l130 lab=vss}
C {sg13g2_pr/rppd.sym} 120 200 0 0 {name=Rmain_bit1_b[3:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 170 0 1 {name=l131 lab=b_main_bit1}
C {lab_pin.sym} 120 230 0 1 {name=l132 lab=b_main_segment1}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 200 0 0 {name=Mmain_series1_b l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l133 lab=b_main_segment1}
C {lab_pin.sym} 260 200 0 0 {name=l134 lab=trimb1}
C {lab_pin.sym} 300 230 0 1 {name=l135 lab=b_main_bit0}
C {lab_pin.sym} 300 200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 360 0 0 {name=Mmain_bypass1_b l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 330 0 1 {name=l137 lab=b_main_bit1}
C {lab_pin.sym} 260 360 0 0 {name=l138 lab=trim1}
C {lab_pin.sym} 300 390 0 1 {name=l139 lab=b_main_bit0}
C {lab_pin.sym} 300 360 0 1 {name=l140 lab=vss}
C {sg13g2_pr/rppd.sym} 440 200 0 0 {name=Rmain_bit0_b[7:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 170 0 1 {name=l141 lab=b_main_bit0}
C {lab_pin.sym} 440 230 0 1 {name=l142 lab=b_main_segment0}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=Mmain_series0_b l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l143 lab=b_main_segment0}
C {lab_pin.sym} 580 200 0 0 {name=l144 lab=trimb0}
C {lab_pin.sym} 620 230 0 1 {name=l145 lab=mid}
C {lab_pin.sym} 620 200 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 360 0 0 {name=Mmain_bypass0_b l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l147 lab=b_main_bit0}
C {lab_pin.sym} 580 360 0 0 {name=l148 lab=trim0}
C {lab_pin.sym} 620 390 0 1 {name=l149 lab=mid}
C {lab_pin.sym} 620 360 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 600 0 0 {name=Mcopy_on_b l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 570 0 1 {name=l151 lab=b}
C {lab_pin.sym} -1020 600 0 0 {name=l152 lab=trim4}
C {lab_pin.sym} -980 630 0 1 {name=l153 lab=b_copy_on}
C {lab_pin.sym} -980 600 0 1 {name=l154 lab=vss}
C {sg13g2_pr/rppd.sym} -840 600 0 0 {name=Rcopy_fixed_b_1[10:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -840 570 0 1 {name=l155 lab=b_copy_on,b_copy_fixed1_1,b_copy_fixed1_2,b_copy_fixed1_3,b_copy_fixed1_4,b_copy_fixed1_5,b_copy_fixed1_6,b_copy_fixed1_7,b_copy_fixed1_8,b_copy_fixed1_9,b_copy_fixed1_10}
C {lab_pin.sym} -840 630 0 1 {name=l156 lab=b_copy_fixed1_1,b_copy_fixed1_2,b_copy_fixed1_3,b_copy_fixed1_4,b_copy_fixed1_5,b_copy_fixed1_6,b_copy_fixed1_7,b_copy_fixed1_8,b_copy_fixed1_9,b_copy_fixed1_10,b_copy_fixed1}
C {sg13g2_pr/rppd.sym} -680 600 0 0 {name=Rcopy_fixed_b_2[1:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -680 570 0 1 {name=l157 lab=b_copy_fixed1}
C {lab_pin.sym} -680 630 0 1 {name=l158 lab=b_copy_fixed2}
C {sg13g2_pr/rppd.sym} -520 600 0 0 {name=Rcopy_fixed_b_3[3:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -520 570 0 1 {name=l159 lab=b_copy_fixed2}
C {lab_pin.sym} -520 630 0 1 {name=l160 lab=b_copy_bit3}
C {sg13g2_pr/rppd.sym} -360 600 0 0 {name=Rcopy_bit3_b_1[1:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -360 570 0 1 {name=l161 lab=b_copy_bit3,b_copy_bit3_1_1}
C {lab_pin.sym} -360 630 0 1 {name=l162 lab=b_copy_bit3_1_1,b_copy_bit3_1}
C {sg13g2_pr/rppd.sym} -200 600 0 0 {name=Rcopy_bit3_b_2[1:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 570 0 1 {name=l163 lab=b_copy_bit3_1}
C {lab_pin.sym} -200 630 0 1 {name=l164 lab=b_copy_segment3}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 600 0 0 {name=Mcopy_series3_b l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 570 0 1 {name=l165 lab=b_copy_segment3}
C {lab_pin.sym} -60 600 0 0 {name=l166 lab=trimb3}
C {lab_pin.sym} -20 630 0 1 {name=l167 lab=b_copy_bit2}
C {lab_pin.sym} -20 600 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 760 0 0 {name=Mcopy_bypass3_b l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 730 0 1 {name=l169 lab=b_copy_bit3}
C {lab_pin.sym} -60 760 0 0 {name=l170 lab=trim3}
C {lab_pin.sym} -20 790 0 1 {name=l171 lab=b_copy_bit2}
C {lab_pin.sym} -20 760 0 1 {name=l172 lab=vss}
C {sg13g2_pr/rppd.sym} 120 600 0 0 {name=Rcopy_bit2_b_1 w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 570 0 1 {name=l173 lab=b_copy_bit2}
C {lab_pin.sym} 120 630 0 1 {name=l174 lab=b_copy_bit2_1}
C {sg13g2_pr/rppd.sym} 280 600 0 0 {name=Rcopy_bit2_b_2[3:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 570 0 1 {name=l175 lab=b_copy_bit2_1}
C {lab_pin.sym} 280 630 0 1 {name=l176 lab=b_copy_segment2}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 600 0 0 {name=Mcopy_series2_b l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l177 lab=b_copy_segment2}
C {lab_pin.sym} 420 600 0 0 {name=l178 lab=trimb2}
C {lab_pin.sym} 460 630 0 1 {name=l179 lab=b_copy_bit1}
C {lab_pin.sym} 460 600 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 760 0 0 {name=Mcopy_bypass2_b l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 730 0 1 {name=l181 lab=b_copy_bit2}
C {lab_pin.sym} 420 760 0 0 {name=l182 lab=trim2}
C {lab_pin.sym} 460 790 0 1 {name=l183 lab=b_copy_bit1}
C {lab_pin.sym} 460 760 0 1 {name=l184 lab=vss}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=Rcopy_bit1_b_1[1:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l185 lab=b_copy_bit1}
C {lab_pin.sym} 600 630 0 1 {name=l186 lab=b_copy_bit1_1}
C {sg13g2_pr/rppd.sym} 760 600 0 0 {name=Rcopy_bit1_b_2[7:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 570 0 1 {name=l187 lab=b_copy_bit1_1}
C {lab_pin.sym} 760 630 0 1 {name=l188 lab=b_copy_segment1}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 600 0 0 {name=Mcopy_series1_b l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 570 0 1 {name=l189 lab=b_copy_segment1}
C {lab_pin.sym} 900 600 0 0 {name=l190 lab=trimb1}
C {lab_pin.sym} 940 630 0 1 {name=l191 lab=b_copy_bit0}
C {lab_pin.sym} 940 600 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 760 0 0 {name=Mcopy_bypass1_b l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 730 0 1 {name=l193 lab=b_copy_bit1}
C {lab_pin.sym} 900 760 0 0 {name=l194 lab=trim1}
C {lab_pin.sym} 940 790 0 1 {name=l195 lab=b_copy_bit0}
C {lab_pin.sym} 940 760 0 1 {name=l196 lab=vss}
C {sg13g2_pr/rppd.sym} 1080 600 0 0 {name=Rcopy_bit0_b_1[3:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 570 0 1 {name=l197 lab=b_copy_bit0}
C {lab_pin.sym} 1080 630 0 1 {name=l198 lab=b_copy_bit0_1}
C {sg13g2_pr/rppd.sym} 1240 600 0 0 {name=Rcopy_bit0_b_2[15:0] w=2e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 570 0 1 {name=l199 lab=b_copy_bit0_1}
C {lab_pin.sym} 1240 630 0 1 {name=l200 lab=b_copy_segment0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=Mcopy_series0_b l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l201 lab=b_copy_segment0}
C {lab_pin.sym} 1380 600 0 0 {name=l202 lab=trimb0}
C {lab_pin.sym} 1420 630 0 1 {name=l203 lab=mid}
C {lab_pin.sym} 1420 600 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 760 0 0 {name=Mcopy_bypass0_b l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l205 lab=b_copy_bit0}
C {lab_pin.sym} 1380 760 0 0 {name=l206 lab=trim0}
C {lab_pin.sym} 1420 790 0 1 {name=l207 lab=mid}
C {lab_pin.sym} 1420 760 0 1 {name=l208 lab=vss}
T {Trim DAC} -1400 -1640 0 0 0.5 0.5 {}
T {Units per half (n: n in series, np: n in parallel)

segment  main           copy          
fixed    4 + 2p + 8p    11 + 2p + 4p  
bit 3    1              2 + 2p        
bit 2    2p             1 + 4p        
bit 1    4p             2p + 8p       
bit 0    8p             4p + 16p      
total    29             56            
Order from a (or b) to mid: main fixed, bits 3 to 0;
copy bit 4 switch, copy fixed, bits 3 to 0.

Switches per half, l=0.45u
main: 8 of 100u ng=20 (series and bypass of bits 3 to 0)
copy: 8 of 50u ng=10, bit 4: 1 of 50u ng=10 at the end} -1200 -1420 0 0 0.25 0.25 {}
T {a to mid mirrors b to mid, unit for unit and switch for switch, so supply ripple
coupled from the switch gates reaches a and b alike and stays common mode.
Every resistor is one unit, rppd w=2u l=1.75u, drawn one by one with dummies.} -600 -1420 0 0 0.25 0.25 {}
T {main string: fixed part at the end, bits towards mid} -1000 -900 0 0 0.2 0.2 {}
T {copy: 2.5x the main string, across it while trim4 is high} -1000 -500 0 0 0.2 0.2 {}
T {Copy switches have 2.5x the main Ron, as the copy has 2.5x the resistance, so Ron moves both
strings alike over corners and the step from code 15 to 16 holds. The bit 4 switch is at the end,
so the idle copy hangs from mid and its switch capacitance does not bypass Rdeg near the cutoff.} -600 -1300 0 0 0.2 0.2 {}
T {every bit conducts through exactly one switch, so Ron only offsets the string} -600 -1220 0 0 0.2 0.2 {}
