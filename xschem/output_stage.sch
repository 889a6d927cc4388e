v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {class-AB output} 0 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=GN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBA}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=GP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {floating pair, 5 uA each} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=GP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VBB}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=GN}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPO l=0.45u w=640u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VDD}
T {640/0.45 keeps gain at 5 mA with 0.3 V drop, ss hot} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MNO l=0.45u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 280 300 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 320 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l16 lab=VSS}
T {120 uA quiescent, sinks over 1 mA} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CM2 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 1 {name=l17 lab=GP}
C {lab_pin.sym} 700 330 0 1 {name=l18 lab=OUT}
T {7.6 pF local Miller, scaled with MPO} 760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l19 lab=GP}
C {lab_pin.sym} 1000 30 0 1 {name=l20 lab=VSS}
T {gate wires} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l21 lab=GN}
C {lab_pin.sym} 1200 30 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=CW3 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 1000 330 0 1 {name=l24 lab=VSS}
T {output bus} 1060 280 0 0 0.2 0.2 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=GP}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=GN}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=VBA}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=VBB}
