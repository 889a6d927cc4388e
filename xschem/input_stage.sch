v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS pair, FB on the mirror side} 0 -200 0 0 0.25 0.25 {}
T {folding sources} 0 520 0 0 0.25 0.25 {}
T {N1 damping} 1300 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1a l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=FL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=FB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {finger 12/2, four a side give 96 um2 for 1 mV sigma} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2a l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=FR}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1b l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=FL}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=FB}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M2b l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=FR}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M1c l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=FL}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=FB}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M2c l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=FR}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=VREF}
C {lab_pin.sym} 620 230 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M1d l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=FL}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=FB}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M2d l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=FR}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=VREF}
C {lab_pin.sym} 920 230 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 920 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M3a l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {tail halves, 10 uA each} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=M3b l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 320 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M4a l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=FL}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 20 570 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=VDD}
T {folding units at 10 uA, 30 uA a side} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=M4b l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l45 lab=FL}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 320 570 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 320 600 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M4c l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l49 lab=FL}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 620 570 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M5a l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l53 lab=FR}
C {lab_pin.sym} -20 800 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 20 770 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=M5b l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=l57 lab=FR}
C {lab_pin.sym} 280 800 0 0 {name=l58 lab=G1}
C {lab_pin.sym} 320 770 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 320 800 0 1 {name=l60 lab=VDD}
T {two units damp N1, 100 uS above 80 kHz} 360 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=M5c l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l61 lab=FR}
C {lab_pin.sym} 580 800 0 0 {name=l62 lab=G1}
C {lab_pin.sym} 620 770 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 620 800 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=CD1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l65 lab=N1}
C {lab_pin.sym} 1300 830 0 1 {name=l66 lab=G1}
T {1.9 pF couples N1 to the damper gates} 1360 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RD1 w=0.5u l=1900u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 1 {name=l67 lab=G1}
C {lab_pin.sym} 1600 830 0 1 {name=l68 lab=VBP}
T {1 MOhm, corner 80 kHz with CD1} 1660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M6l l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l69 lab=M}
C {lab_pin.sym} -20 1000 0 0 {name=l70 lab=VCP}
C {lab_pin.sym} 20 970 0 1 {name=l71 lab=FL}
C {lab_pin.sym} 20 1000 0 1 {name=l72 lab=VDD}
T {cascodes, 10 uA} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=M6r l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l73 lab=N1}
C {lab_pin.sym} 280 1000 0 0 {name=l74 lab=VCP}
C {lab_pin.sym} 320 970 0 1 {name=l75 lab=FR}
C {lab_pin.sym} 320 1000 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M7l l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l77 lab=M}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=VCN}
C {lab_pin.sym} 20 1230 0 1 {name=l79 lab=AL}
C {lab_pin.sym} 20 1200 0 1 {name=l80 lab=VSS}
T {mirror cascodes} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=M7r l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l81 lab=N1}
C {lab_pin.sym} 280 1200 0 0 {name=l82 lab=VCN}
C {lab_pin.sym} 320 1230 0 1 {name=l83 lab=AR}
C {lab_pin.sym} 320 1200 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M8la l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l85 lab=AL}
C {lab_pin.sym} -20 1400 0 0 {name=l86 lab=M}
C {lab_pin.sym} 20 1430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l88 lab=VSS}
T {mirror halves, strong inversion for matching} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1400 0 0 {name=M8lb l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l89 lab=AL}
C {lab_pin.sym} 280 1400 0 0 {name=l90 lab=M}
C {lab_pin.sym} 320 1430 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 320 1400 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=M8ra l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l93 lab=AR}
C {lab_pin.sym} 580 1400 0 0 {name=l94 lab=M}
C {lab_pin.sym} 620 1430 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 620 1400 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1400 0 0 {name=M8rb l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l97 lab=AR}
C {lab_pin.sym} 880 1400 0 0 {name=l98 lab=M}
C {lab_pin.sym} 920 1430 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 920 1400 0 1 {name=l100 lab=VSS}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=VREF}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=FB}
C {opin.sym} -200 -320 0 0 {name=p5 lab=N1}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=FL}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=FR}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=IBIAS}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=VBP}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=VCN}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=VCP}
