v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-gate buffer} 0 -200 0 0 0.25 0.25 {}
T {Req sensing pair} 0 420 0 0 0.25 0.25 {}
T {1:K sinks} 0 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MCB l=1u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DM}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBX}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {common gate, 2.5 uA, 1/gm near 18 kOhm} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MSX l=12u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=X}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {quarter unit, long for matching} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MCR l=1u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=DMR}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=VBX}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=XR}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
T {replica for the FL side} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MSR l=12u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=XR}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP0 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=DM}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=DM}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VDD}
T {1:1 into DN, 80 um2 for matching} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP0O l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l21 lab=DN}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=DM}
C {lab_pin.sym} 920 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPR l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=DMR}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=DMR}
C {lab_pin.sym} 620 170 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MPRO l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l29 lab=DNR}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=DMR}
C {lab_pin.sym} 920 170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 920 200 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MT1 l=4u w=17u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l33 lab=TS}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=VDD}
T {tail halves, 8.5 uA each, K gm_s near 5 gm1} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MT2 l=4u w=17u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l37 lab=TS}
C {lab_pin.sym} 280 500 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 320 470 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 320 500 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MSY1 l=1.5u w=300u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l41 lab=DN}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 20 670 0 1 {name=l43 lab=TS}
C {lab_pin.sym} 20 700 0 1 {name=l44 lab=VDD}
T {weak inversion, 900 um2 a side for offset} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 700 0 0 {name=MSY2 l=1.5u w=300u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l45 lab=DN}
C {lab_pin.sym} 280 700 0 0 {name=l46 lab=Y}
C {lab_pin.sym} 320 670 0 1 {name=l47 lab=TS}
C {lab_pin.sym} 320 700 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=MSX1 l=1.5u w=300u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l49 lab=NX}
C {lab_pin.sym} 580 700 0 0 {name=l50 lab=X}
C {lab_pin.sym} 620 670 0 1 {name=l51 lab=TS}
C {lab_pin.sym} 620 700 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 700 0 0 {name=MSX2 l=1.5u w=300u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=l53 lab=NX}
C {lab_pin.sym} 880 700 0 0 {name=l54 lab=X}
C {lab_pin.sym} 920 670 0 1 {name=l55 lab=TS}
C {lab_pin.sym} 920 700 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MNX l=6u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l57 lab=NX}
C {lab_pin.sym} 580 900 0 0 {name=l58 lab=NX}
C {lab_pin.sym} 620 930 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=l60 lab=VSS}
T {same density as the DN diode, so MX and MY see the same drain voltage} 660 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 900 0 0 {name=MNXO l=6u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l61 lab=DN}
C {lab_pin.sym} 880 900 0 0 {name=l62 lab=NX}
C {lab_pin.sym} 920 930 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 900 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MDN l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l65 lab=DN}
C {lab_pin.sym} -20 1100 0 0 {name=l66 lab=DN}
C {lab_pin.sym} 20 1130 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l68 lab=VSS}
T {1:4 sink, K = 4, 10 uA into FR} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1100 0 0 {name=MK1 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l69 lab=MIL}
C {lab_pin.sym} 280 1100 0 0 {name=l70 lab=DN}
C {lab_pin.sym} 320 1130 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 320 1100 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=MK2 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l73 lab=MIL}
C {lab_pin.sym} 580 1100 0 0 {name=l74 lab=DN}
C {lab_pin.sym} 620 1130 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 620 1100 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1100 0 0 {name=MK3 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l77 lab=MIL}
C {lab_pin.sym} 880 1100 0 0 {name=l78 lab=DN}
C {lab_pin.sym} 920 1130 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 920 1100 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=MK4 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l81 lab=MIL}
C {lab_pin.sym} 1180 1100 0 0 {name=l82 lab=DN}
C {lab_pin.sym} 1220 1130 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 1100 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MDR l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l85 lab=DNR}
C {lab_pin.sym} -20 1300 0 0 {name=l86 lab=DNR}
C {lab_pin.sym} 20 1330 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l88 lab=VSS}
T {replica sink balances FL} 60 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=MKR1 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l89 lab=REPL}
C {lab_pin.sym} 280 1300 0 0 {name=l90 lab=DNR}
C {lab_pin.sym} 320 1330 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 320 1300 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=MKR2 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l93 lab=REPL}
C {lab_pin.sym} 580 1300 0 0 {name=l94 lab=DNR}
C {lab_pin.sym} 620 1330 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 620 1300 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=MKR3 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l97 lab=REPL}
C {lab_pin.sym} 880 1300 0 0 {name=l98 lab=DNR}
C {lab_pin.sym} 920 1330 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 920 1300 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MKR4 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l101 lab=REPL}
C {lab_pin.sym} 1180 1300 0 0 {name=l102 lab=DNR}
C {lab_pin.sym} 1220 1330 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l105 lab=X}
C {lab_pin.sym} 1500 30 0 1 {name=l106 lab=VSS}
T {X and Y wires} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l107 lab=Y}
C {lab_pin.sym} 1700 30 0 1 {name=l108 lab=VSS}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=X}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=Y}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=MIL}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=REPL}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=IBIAS}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=VBP}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=VBX}
