v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -580 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -560 0 0 {name=p3 lab=det}
C {ipin.sym} -300 -540 0 0 {name=p4 lab=pd}
C {iopin.sym} -300 -520 0 0 {name=p5 lab=vbp}
C {iopin.sym} -300 -500 0 0 {name=p6 lab=vbn}
T {vbn unused} -260 -510 0 0 0.2 0.2 {}
C {iopin.sym} -300 -480 0 0 {name=p7 lab=vcore}
C {iopin.sym} -300 -460 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -440 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=M1 l=2u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 -370 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 120 -400 0 1 {name=l4 lab=vdd}
T {tail: 3 units for 6 uA} 140 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=left}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=tail}
T {80 um2 for 0.7 mV pair sigma} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M3 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=right}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=tail}
T {matches inp side, well on tail} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M4 l=20u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=left}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=left}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
T {long, low gm/id keeps load offset small} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M5 l=20u w=2.58u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l17 lab=left}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=right}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l20 lab=vss}
T {3.2 % wider than diode for 4 mV hysteresis} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M6 l=20u w=2.58u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=right}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=left}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=vss}
T {matches other cross device} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M7 l=20u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=right}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=right}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=vss}
T {matches left diode} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M8 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=mirror}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=vdd}
T {output mirror diode, short for speed} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 1020 -170 0 1 {name=l35 lab=drive}
C {lab_pin.sym} 1020 -200 0 1 {name=l36 lab=vdd}
T {matches mirror diode} 1040 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M10 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l37 lab=mirror}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=left}
C {lab_pin.sym} 820 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l40 lab=vss}
T {diode w/l at small area, copies left} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M11 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=drive}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=right}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=vss}
T {diode w/l at small area, copies right} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M12 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 1220 -170 0 1 {name=l47 lab=pdb}
C {lab_pin.sym} 1220 -200 0 1 {name=l48 lab=vdd}
T {minimum, static node} 1240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 lab=pdb}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=vss}
T {minimum, static node} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=M14 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l54 lab=pdb}
C {lab_pin.sym} 1420 -170 0 1 {name=l55 lab=drive}
C {lab_pin.sym} 1420 -200 0 1 {name=l56 lab=vdd}
T {holds drive high, det low} 1440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=left}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=vss}
T {clamp, minimum for low load} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l61 lab=right}
C {lab_pin.sym} 1580 0 0 0 {name=l62 lab=pd}
C {lab_pin.sym} 1620 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l64 lab=vss}
T {clamp, matches left clamp} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=M17 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l65 lab=vcore}
C {lab_pin.sym} 1780 -200 0 0 {name=l66 lab=drive}
C {lab_pin.sym} 1820 -170 0 1 {name=l67 lab=det}
C {lab_pin.sym} 1820 -200 0 1 {name=l68 lab=vcore}
T {2x for 1.08 V vcore at ss_cold} 1840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l69 lab=det}
C {lab_pin.sym} 1780 0 0 0 {name=l70 lab=drive}
C {lab_pin.sym} 1820 30 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l72 lab=vss}
T {minimum} 1840 40 0 0 0.2 0.2 {}
C {capa.sym} 100 200 0 0 {name=Cwire_left value=5f m=1}
C {lab_pin.sym} 100 170 0 1 {name=l73 lab=left}
C {lab_pin.sym} 100 230 0 1 {name=l74 lab=vss}
T {cwire, estimated wire load, 5 fF} 120 190 0 0 0.2 0.2 {}
C {capa.sym} 400 200 0 0 {name=Cwire_right value=5f m=1}
C {lab_pin.sym} 400 170 0 1 {name=l75 lab=right}
C {lab_pin.sym} 400 230 0 1 {name=l76 lab=vss}
T {cwire, estimated wire load, 5 fF} 420 190 0 0 0.2 0.2 {}
C {capa.sym} 1000 200 0 0 {name=Cwire_drive value=10f m=1}
C {lab_pin.sym} 1000 170 0 1 {name=l77 lab=drive}
C {lab_pin.sym} 1000 230 0 1 {name=l78 lab=vss}
T {cwire, estimated wire load, 10 fF} 1020 190 0 0 0.2 0.2 {}
C {capa.sym} 1800 200 0 0 {name=Cwire_det value=15f m=1}
C {lab_pin.sym} 1800 170 0 1 {name=l79 lab=det}
C {lab_pin.sym} 1800 230 0 1 {name=l80 lab=vss}
T {cwire, estimated wire load to lw_seq, 15 fF} 1820 190 0 0 0.2 0.2 {}
