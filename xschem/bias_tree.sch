v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IBIAS mirror} 0 -200 0 0 0.25 0.25 {}
T {cascode gates} 400 -200 0 0 0.25 0.25 {}
T {class-AB loop replicas} 800 -200 0 0 0.25 0.25 {}
T {common-gate bias} 1600 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IBIAS diode, 8/4 unit carries 10 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {10 uA into the PMOS reference} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M2 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDD}
T {PMOS unit 20/4 at 10 uA} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=VCP}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
T {2.5 uA} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M4 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l17 lab=VCP}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=VCP}
C {lab_pin.sym} 420 170 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=VDD}
T {weak diode puts VCP 1.5 V below VDD} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M5 l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l21 lab=VCN}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 420 370 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 420 400 0 1 {name=l24 lab=VDD}
T {2.5 uA} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M6 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l25 lab=VCN}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 420 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l28 lab=VSS}
T {weak diode, VCN about 1.3 V} 460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M7 l=4u w=2.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=VBA}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=VSS}
T {2.6 uA sets the output quiescent} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M8 l=0.45u w=13.333u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=RA}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=RA}
C {lab_pin.sym} 820 170 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=VDD}
T {output PMOS over 48} 860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=M9 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l37 lab=VBA}
C {lab_pin.sym} 780 400 0 0 {name=l38 lab=VBA}
C {lab_pin.sym} 820 370 0 1 {name=l39 lab=RA}
C {lab_pin.sym} 820 400 0 1 {name=l40 lab=VDD}
T {MA over 2 at half its current} 860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M10 l=4u w=5.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l41 lab=VBB}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1220 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VDD}
T {2.6 uA} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=VBB}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=VBB}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=RB}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=VSS}
T {MB over 2} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l49 lab=RB}
C {lab_pin.sym} 1180 400 0 0 {name=l50 lab=RB}
C {lab_pin.sym} 1220 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l52 lab=VSS}
T {output NMOS over 48} 1260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M13 l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l53 lab=VBX}
C {lab_pin.sym} 1580 0 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 1620 -30 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l56 lab=VDD}
T {2.5 uA} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M14 l=1u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l57 lab=VBX}
C {lab_pin.sym} 1580 200 0 0 {name=l58 lab=VBX}
C {lab_pin.sym} 1620 230 0 1 {name=l59 lab=RX}
C {lab_pin.sym} 1620 200 0 1 {name=l60 lab=VSS}
T {replica of MCB} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M15 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l61 lab=RX}
C {lab_pin.sym} 1580 400 0 0 {name=l62 lab=RX}
C {lab_pin.sym} 1620 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l64 lab=VSS}
T {wide diode holds X near 0.7 V} 1660 380 0 0 0.2 0.2 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -200 -340 0 0 {name=p4 lab=VBP}
C {opin.sym} -200 -320 0 0 {name=p5 lab=VCN}
C {opin.sym} -200 -300 0 0 {name=p6 lab=VCP}
C {opin.sym} -200 -280 0 0 {name=p7 lab=VBA}
C {opin.sym} -200 -260 0 0 {name=p8 lab=VBB}
C {opin.sym} -200 -240 0 0 {name=p9 lab=VBX}
