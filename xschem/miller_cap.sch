v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Miller capacitor} 0 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=53u l=53u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=Y}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=OUT}
T {4.2 pF, K Cc near 17 pF} 60 -20 0 0 0.2 0.2 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=Y}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=VSS}
