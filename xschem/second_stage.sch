v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {positive-gm stage} 0 -200 0 0 0.25 0.25 {}
T {N2 damping, sinks only} 300 320 0 0 0.25 0.25 {}
T {GN sink} 300 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M12 l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=P2}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=N1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S12}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {long device, 12 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R12 w=0.5u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=S12}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=VSS}
T {31 kOhm halves the stage gm} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M13a l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=P2}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=P2}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=VDD}
T {mirror units 4/4} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M13b l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=P2}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=P2}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M13c l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=P2}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=P2}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M13d l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=P2}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=P2}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M13e l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=P2}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=P2}
C {lab_pin.sym} 1520 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=M14a l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l27 lab=GP}
C {lab_pin.sym} 280 200 0 0 {name=l28 lab=P2}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 320 200 0 1 {name=l30 lab=VDD}
T {six units feed GP} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M14b l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=GP}
C {lab_pin.sym} 580 200 0 0 {name=l32 lab=P2}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=M14c l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l35 lab=GP}
C {lab_pin.sym} 880 200 0 0 {name=l36 lab=P2}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 920 200 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M14d l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=GP}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=P2}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 200 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=M14e l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l43 lab=GP}
C {lab_pin.sym} 1480 200 0 0 {name=l44 lab=P2}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1520 200 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=M14f l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l47 lab=GP}
C {lab_pin.sym} 1780 200 0 0 {name=l48 lab=P2}
C {lab_pin.sym} 1820 170 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1820 200 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MDPa l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l51 lab=GP}
C {lab_pin.sym} 280 400 0 0 {name=l52 lab=GDP}
C {lab_pin.sym} 320 430 0 1 {name=l53 lab=LP}
C {lab_pin.sym} 320 400 0 1 {name=l54 lab=VSS}
T {NMOS dampers on GP, 5 uA each} 360 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MDPb l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l55 lab=GP}
C {lab_pin.sym} 580 400 0 0 {name=l56 lab=GDP}
C {lab_pin.sym} 620 430 0 1 {name=l57 lab=LP}
C {lab_pin.sym} 620 400 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CDP model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l59 lab=GP}
C {lab_pin.sym} 900 430 0 1 {name=l60 lab=GDP}
T {1.9 pF} 960 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RDP w=0.5u l=1330u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=l61 lab=GDP}
C {lab_pin.sym} 1200 430 0 1 {name=l62 lab=IBIAS}
T {0.7 MOhm, corner near 120 kHz, shortens
the GP tail after a load step at ss hot} 1260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M15a l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l63 lab=GN}
C {lab_pin.sym} 280 600 0 0 {name=l64 lab=IBIAS}
C {lab_pin.sym} 320 630 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l66 lab=VSS}
T {sink under GN, 2.4 uA a unit} 360 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M15b l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l67 lab=GN}
C {lab_pin.sym} 580 600 0 0 {name=l68 lab=IBIAS}
C {lab_pin.sym} 620 630 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M15c l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l71 lab=GN}
C {lab_pin.sym} 880 600 0 0 {name=l72 lab=IBIAS}
C {lab_pin.sym} 920 630 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MDN l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l75 lab=GN}
C {lab_pin.sym} 1180 600 0 0 {name=l76 lab=GDN}
C {lab_pin.sym} 1220 630 0 1 {name=l77 lab=LN}
C {lab_pin.sym} 1220 600 0 1 {name=l78 lab=VSS}
T {quarter of the sink damps GN} 1260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CDN model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l79 lab=GN}
C {lab_pin.sym} 1500 630 0 1 {name=l80 lab=GDN}
T {1.9 pF} 1560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RDN w=0.5u l=1900u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 1 {name=l81 lab=GDN}
C {lab_pin.sym} 1800 630 0 1 {name=l82 lab=IBIAS}
T {1 MOhm} 1860 580 0 0 0.2 0.2 {}
T {damper current limits} 300 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=MLP l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l83 lab=LP}
C {lab_pin.sym} 280 900 0 0 {name=l84 lab=IBIAS}
C {lab_pin.sym} 320 930 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 320 900 0 1 {name=l86 lab=VSS}
T {The GP dampers sink through this 20 uA
limit, twice their standing current. Without
it a fast rise of OUT couples the damper gates
up through CDP, the dampers swallow the whole
drive into GP and the output PMOS stays on.} 360 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MLN l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l87 lab=LN}
C {lab_pin.sym} 1180 900 0 0 {name=l88 lab=IBIAS}
C {lab_pin.sym} 1220 930 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l90 lab=VSS}
T {5 uA limit, so GN can rise and
the output NMOS sink the released load} 1260 880 0 0 0.2 0.2 {}
T {power-on hold} 300 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=MBN l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l201 lab=BD}
C {lab_pin.sym} 280 1300 0 0 {name=l202 lab=IBIAS}
C {lab_pin.sym} 320 1330 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 320 1300 0 1 {name=l204 lab=VSS}
T {0.25 uA from IBIAS} 360 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1100 0 0 {name=MBD l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l205 lab=BD}
C {lab_pin.sym} 280 1100 0 0 {name=l206 lab=BD}
C {lab_pin.sym} 320 1070 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 320 1100 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1100 0 0 {name=MBM l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 1 {name=l209 lab=BOK}
C {lab_pin.sym} 580 1100 0 0 {name=l210 lab=BD}
C {lab_pin.sym} 620 1070 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 620 1100 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 900 1300 0 0 {name=CBOK model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1270 0 1 {name=l217 lab=BOK}
C {lab_pin.sym} 900 1330 0 1 {name=l218 lab=VSS}
T {1.9 pF, charged at 0.25 uA: BOK takes about
20 us to rise after IBIAS arrives (timed from
IBIAS, not VDD; IBIAS must come after VDD is up)} 960 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1100 0 0 {name=MKP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 1 {name=l219 lab=GP}
C {lab_pin.sym} 1180 1100 0 0 {name=l220 lab=BOK}
C {lab_pin.sym} 1220 1070 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1220 1100 0 1 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1100 0 0 {name=MKN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 1 {name=l223 lab=GN}
C {lab_pin.sym} 1480 1100 0 0 {name=l224 lab=BOK}
C {lab_pin.sym} 1520 1070 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 1520 1100 0 1 {name=l226 lab=VDD}
T {While BOK is low, MKP holds the output PMOS off
and MKN turns the output NMOS on, so the rail stays
dark for about 20 us after IBIAS arrives.
Without it GP lags a fast VDD ramp, because the GP
dampers' gates are kicked up through CDP, and the
rail runs to VDD for about 20 us.} 1260 1160 0 0 0.2 0.2 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=N1}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=GP}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=GN}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=IBIAS}
