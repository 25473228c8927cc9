v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=in_b}
C {opin.sym} -600 -280 0 0 {name=p3 lab=out}
C {opin.sym} -600 -240 0 0 {name=p4 lab=out_b}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=vddl}
C {iopin.sym} -600 -160 0 0 {name=p6 lab=vdda}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=latch}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {weak pull-up, 0.3u/2u, so the input pair still flips it at 0.8 V vddl (ss, -20 C)} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 -170 0 1 {name=l6 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 380 -200 0 0 {name=l7 sig_type=std_logic lab=latch}
C {lab_pin.sym} 420 -200 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pair sees only vddl on its gate against a Vth near 0.65 V (ss, -20 C)} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=latch}
C {lab_pin.sym} 420 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M6 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 330 0 1 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {both outputs come from the pulled-down side (latch), so a gate turns off fast and turns on only after the weak pull-up} 70 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M5 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 430 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l23 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M8 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 330 0 1 {name=l26 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 380 300 0 0 {name=l27 sig_type=std_logic lab=latch}
C {lab_pin.sym} 420 300 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M7 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l29 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 420 430 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l31 sig_type=std_logic lab=latch}
C {lab_pin.sym} 420 400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 sig_type=std_logic lab=latch}
C {lab_pin.sym} 820 30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l35 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {holds latch low whenever in is low, vddl or not; 0.3u/0.45u is many times the pull-up} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=M10 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 -170 0 1 {name=l38 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 -200 0 0 {name=l39 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1320 -200 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {0.3u/100u: under 0.2 uA against M11 while out is high (ff, -20 C, 3.6 V), nothing while it is low} 1370 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M11 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l41 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1320 30 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l43 sig_type=std_logic lab=in}
C {lab_pin.sym} 1320 0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {clears hold within a few ns of in rising, so M9 only delays the weak pull-up} 1370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l45 sig_type=std_logic lab=latch}
C {lab_pin.sym} 800 330 0 1 {name=l46 sig_type=std_logic lab=vss}
T {20 fF outweighs the gate of M8 to vdda, so latch stays low while vdda rises and hold is still low} 850 290 0 0 0.2 0.2 {}
