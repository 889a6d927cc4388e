v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Req string} -40 -160 0 0 0.4 0.4 {}
T {rppd 1u x 12.5u is 3.3k by the kit formula.
The model gives 3.28k at typical. The 1u width
keeps the width spread small.} -60 100 0 0 0.2 0.2 {}
T {The switch is 40u in four 10u fingers, each at
the top of the model width range. Its on resistance
is 40 to 47 Ohm over corners, small next to 3.3k.} 340 100 0 0 0.2 0.2 {}
T {Dummies on both sides take back the switch channel
charge. Each is 19.2u, not half of 40u, because the
pair then holds the same gate charge as the switch
within 1 % over corners. At 20u the pair holds 4 %
more, or 0.25 pC over 32 bits.} 740 100 0 0 0.2 0.2 {}
T {rsil at minimum width is 1.0k
by the kit formula.} -60 420 0 0 0.2 0.2 {}
T {Gate driver} -40 540 0 0 0.4 0.4 {}
T {Minimum inverters drive GATE and DGATE in
a few ns, and hold both firmly at the rails when a
row switch kicks the string. The dummy driver
runs from SCANB, one inverter later, so the two
charges cancel within about a nanosecond.} 200 760 0 0 0.2 0.2 {}
T {Pull-up} 760 540 0 0 0.4 0.4 {}
T {0.4u x 10u at VBP sources 0.15 uA, so an
open SCAN pin reads 1.} 740 880 0 0 0.2 0.2 {}
C {devices/iopin.sym} -420 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -420 -200 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=VBP}
C {devices/iopin.sym} -420 -120 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -420 -80 0 0 {name=p5 lab=X}
C {devices/ipin.sym} -400 -40 0 0 {name=p6 lab=SCAN[0:31]}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R[0:31]
w=1.0e-6
l=12.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=Y,S[1:31]}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=S[1:32]}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MSW[0:31]
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l3 lab=Y,S[1:31]}
C {devices/lab_pin.sym} 400 0 0 0 {name=l4 lab=GATE[0:31]}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 lab=S[1:32]}
C {devices/lab_pin.sym} 440 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 0 0 0 {name=MDL[0:31]
l=0.45u
w=19.2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l7 lab=Y,S[1:31]}
C {devices/lab_pin.sym} 800 0 0 0 {name=l8 lab=DGATE[0:31]}
C {devices/lab_pin.sym} 840 30 0 1 {name=l9 lab=Y,S[1:31]}
C {devices/lab_pin.sym} 840 0 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 0 0 0 {name=MDR[0:31]
l=0.45u
w=19.2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l11 lab=S[1:32]}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l12 lab=DGATE[0:31]}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l13 lab=S[1:32]}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/rsil.sym} 0 320 0 0 {name=RA
w=0.5e-6
l=71.55e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 290 0 0 {name=l15 lab=S[32]}
C {devices/lab_pin.sym} 0 350 0 0 {name=l16 lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MP[0:31]
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} -20 780 0 0 {name=l28 lab=SCAN[0:31]}
C {devices/lab_pin.sym} 20 810 0 1 {name=l29 lab=GATE[0:31]}
C {devices/lab_pin.sym} 20 780 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 920 0 0 {name=MN[0:31]
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 890 0 1 {name=l31 lab=GATE[0:31]}
C {devices/lab_pin.sym} -20 920 0 0 {name=l32 lab=SCAN[0:31]}
C {devices/lab_pin.sym} 20 950 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 20 920 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 780 0 0 {name=MU[0:31]
l=10u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 750 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 800 780 0 0 {name=l52 lab=VBP}
C {devices/lab_pin.sym} 840 810 0 1 {name=l53 lab=SCAN[0:31]}
C {devices/lab_pin.sym} 840 780 0 1 {name=l54 lab=VDD}
T {Dummy gate driver} 1160 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 640 0 0 {name=MINVP[0:31]
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=MINVN[0:31]
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Minimum inverter, so SCANB
follows SCAN within a few ns.} 1140 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=MDP[0:31]
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 920 0 0 {name=MDN[0:31]
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l56 lab=SCAN[0:31]}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l57 lab=SCANB[0:31]}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l59 lab=SCANB[0:31]}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l60 lab=SCAN[0:31]}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l68 lab=SCANB[0:31]}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l69 lab=DGATE[0:31]}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1620 890 0 1 {name=l71 lab=DGATE[0:31]}
C {devices/lab_pin.sym} 1580 920 0 0 {name=l72 lab=SCANB[0:31]}
C {devices/lab_pin.sym} 1620 950 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1620 920 0 1 {name=l74 lab=VSS}
