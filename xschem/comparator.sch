v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -1100 -860 0 0 {name=p2 lab=inn}
C {ipin.sym} -1100 -820 0 0 {name=p3 lab=clk}
C {ipin.sym} -1100 -780 0 0 {name=p4 lab=clk_b}
C {opin.sym} -1100 -740 0 0 {name=p5 lab=out}
C {iopin.sym} -1100 -700 0 0 {name=p6 lab=vdda}
C {iopin.sym} -1100 -660 0 0 {name=p7 lab=vddl}
C {iopin.sym} -1100 -620 0 0 {name=p8 lab=vss}
T {integrating preamplifier: clk high lets the pair charge dp and dn from vss. In a long reset the tail sinks toward vcm, so each decision first recharges the pair's gate capacitance} -800 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -650 0 0 {name=MT1 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -680 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -720 -650 0 0 {name=l2 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -680 -620 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} -680 -650 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {tail: a weak triode PMOS, so the pair runs near weak inversion; 2u/1u missed 25 ns at slow after a long reset} -630 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -450 0 0 {name=M1 l=2.5u w=256u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -480 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} -720 -450 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} -680 -420 0 1 {name=l7 sig_type=std_logic lab=dp}
C {lab_pin.sym} -680 -450 0 1 {name=l8 sig_type=std_logic lab=tail}
T {input: 640 um2 for about 0.25 mV sigma across the pair, W/L 100 for a high gm/I, body on its source for headroom at 3.0 V} -630 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -450 0 0 {name=M2 l=2.5u w=256u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -480 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -120 -450 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} -80 -420 0 1 {name=l11 sig_type=std_logic lab=dn}
C {lab_pin.sym} -80 -450 0 1 {name=l12 sig_type=std_logic lab=tail}
T {input, as M1} -30 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -250 0 0 {name=MR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -280 0 1 {name=l13 sig_type=std_logic lab=dp}
C {lab_pin.sym} -720 -250 0 0 {name=l14 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -680 -220 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 -250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {reset: dp to vss while clk is low} -630 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -250 0 0 {name=MR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -280 0 1 {name=l17 sig_type=std_logic lab=dn}
C {lab_pin.sym} -120 -250 0 0 {name=l18 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -80 -220 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {reset, as MR1} -30 -260 0 0 0.2 0.2 {}
T {latch: dp and dn turn on its NMOS inputs, the earlier side pulls its output low} 500 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -250 0 0 {name=MI1 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l21 sig_type=std_logic lab=xa}
C {lab_pin.sym} 580 -250 0 0 {name=l22 sig_type=std_logic lab=dp}
C {lab_pin.sym} 620 -220 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
T {second input: 32 um2, its offset divided only by the preamplifier gain of about 6; 128 um2 missed the decision at slow_cold} 670 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -250 0 0 {name=MI2 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l25 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1180 -250 0 0 {name=l26 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 -220 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -250 0 1 {name=l28 sig_type=std_logic lab=vss}
T {second input, as MI1} 1270 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -450 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l29 sig_type=std_logic lab=la}
C {lab_pin.sym} 580 -450 0 0 {name=l30 sig_type=std_logic lab=lb}
C {lab_pin.sym} 620 -420 0 1 {name=l31 sig_type=std_logic lab=xa}
C {lab_pin.sym} 620 -450 0 1 {name=l32 sig_type=std_logic lab=vss}
T {cross-coupled NMOS, 4 um2 against the latch offset} 670 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -450 0 0 {name=MN2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l33 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1180 -450 0 0 {name=l34 sig_type=std_logic lab=la}
C {lab_pin.sym} 1220 -420 0 1 {name=l35 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1220 -450 0 1 {name=l36 sig_type=std_logic lab=vss}
T {cross-coupled NMOS} 1270 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -650 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -680 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 -650 0 0 {name=l38 sig_type=std_logic lab=lb}
C {lab_pin.sym} 620 -620 0 1 {name=l39 sig_type=std_logic lab=la}
C {lab_pin.sym} 620 -650 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {cross-coupled PMOS, as MN1} 670 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -650 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -680 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 -650 0 0 {name=l42 sig_type=std_logic lab=la}
C {lab_pin.sym} 1220 -620 0 1 {name=l43 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1220 -650 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {cross-coupled PMOS} 1270 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -850 0 0 {name=MS1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -880 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 -850 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 -820 0 1 {name=l47 sig_type=std_logic lab=la}
C {lab_pin.sym} 920 -850 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {reset: la high while clk is low} 970 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -850 0 0 {name=MS2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -880 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 -850 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 -820 0 1 {name=l51 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1520 -850 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {reset, as MS1} 1570 -860 0 0 0.2 0.2 {}
T {buffers: equal loads on la and lb whatever the held state} -800 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 150 0 0 {name=MAP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 120 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -720 150 0 0 {name=l54 sig_type=std_logic lab=la}
C {lab_pin.sym} -680 180 0 1 {name=l55 sig_type=std_logic lab=set_a}
C {lab_pin.sym} -680 150 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {inverter on la, so the NOR latch's state does not load one side more} -630 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 350 0 0 {name=MAN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 320 0 1 {name=l57 sig_type=std_logic lab=set_a}
C {lab_pin.sym} -720 350 0 0 {name=l58 sig_type=std_logic lab=la}
C {lab_pin.sym} -680 380 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 350 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 150 0 0 {name=MBP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 120 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -420 150 0 0 {name=l62 sig_type=std_logic lab=lb}
C {lab_pin.sym} -380 180 0 1 {name=l63 sig_type=std_logic lab=set_b}
C {lab_pin.sym} -380 150 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {inverter on lb} -330 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 350 0 0 {name=MBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 320 0 1 {name=l65 sig_type=std_logic lab=set_b}
C {lab_pin.sym} -420 350 0 0 {name=l66 sig_type=std_logic lab=lb}
C {lab_pin.sym} -380 380 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 350 0 1 {name=l68 sig_type=std_logic lab=vss}
T {hold: NOR latch keeps the last decision through reset, q high when inp is above inn} -800 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 650 0 0 {name=MQP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 620 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -720 650 0 0 {name=l70 sig_type=std_logic lab=set_a}
C {lab_pin.sym} -680 680 0 1 {name=l71 sig_type=std_logic lab=q_top}
C {lab_pin.sym} -680 650 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 850 0 0 {name=MQP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 820 0 1 {name=l73 sig_type=std_logic lab=q_top}
C {lab_pin.sym} -720 850 0 0 {name=l74 sig_type=std_logic lab=q_b}
C {lab_pin.sym} -680 880 0 1 {name=l75 sig_type=std_logic lab=q}
C {lab_pin.sym} -680 850 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 650 0 0 {name=MQN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 620 0 1 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} -420 650 0 0 {name=l78 sig_type=std_logic lab=set_a}
C {lab_pin.sym} -380 680 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 650 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 850 0 0 {name=MQN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 820 0 1 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} -420 850 0 0 {name=l82 sig_type=std_logic lab=q_b}
C {lab_pin.sym} -380 880 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 850 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 650 0 0 {name=MBP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 650 0 0 {name=l86 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 680 0 1 {name=l87 sig_type=std_logic lab=q_b_top}
C {lab_pin.sym} 20 650 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 850 0 0 {name=MBP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l89 sig_type=std_logic lab=q_b_top}
C {lab_pin.sym} -20 850 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 880 0 1 {name=l91 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 20 850 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 650 0 0 {name=MBN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l93 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 280 650 0 0 {name=l94 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 320 680 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 650 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 850 0 0 {name=MBN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 820 0 1 {name=l97 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 280 850 0 0 {name=l98 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 880 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 850 0 1 {name=l100 sig_type=std_logic lab=vss}
T {output on vddl: gates swing to vdda, the output only to vddl} 700 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 150 0 0 {name=MOP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l101 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 780 150 0 0 {name=l102 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 820 180 0 1 {name=l103 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 150 0 1 {name=l104 sig_type=std_logic lab=vddl}
T {source on vddl: off with its gate at vdda, on with it at vss, so out swings only to vddl} 870 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 350 0 0 {name=MON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l105 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 350 0 0 {name=l106 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 820 380 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 350 0 1 {name=l108 sig_type=std_logic lab=vss}
