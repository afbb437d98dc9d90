v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -800 -280 0 0 {name=p4 lab=vbp}
C {ipin.sym} -800 -240 0 0 {name=p5 lab=vbpc}
C {ipin.sym} -800 -200 0 0 {name=p6 lab=vbn}
C {ipin.sym} -800 -160 0 0 {name=p7 lab=vbnc}
C {iopin.sym} -800 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -800 -80 0 0 {name=p9 lab=vss}
T {vbn and vbnc stay unused: the sinks take a local long-channel mirror} -820 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT l=2u w=70u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=t1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail: 7 units, 14 ua} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MTC l=1u w=70u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=t1}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {tail cascode: 7 units} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 400 0 0 {name=M1 l=3u w=1000u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 430 0 1 {name=l9 lab=f1}
C {lab_pin.sym} -320 400 0 0 {name=l10 lab=inp}
C {lab_pin.sym} -280 370 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -280 400 0 1 {name=l12 lab=tail}
T {pair: weak inversion for gm, area for 1/f} -240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=M2 l=3u w=1000u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l13 lab=f2}
C {lab_pin.sym} 280 400 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 320 370 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 320 400 0 1 {name=l16 lab=tail}
T {3000 um2 keeps cp near 2.7 pf} 360 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 800 0 0 {name=MC1 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 770 0 1 {name=l17 lab=o1}
C {lab_pin.sym} -320 800 0 0 {name=l18 lab=nc}
C {lab_pin.sym} -280 830 0 1 {name=l19 lab=f1}
C {lab_pin.sym} -280 800 0 1 {name=l20 lab=vss}
T {fold cascode: unit at 2 ua} -240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MC2 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l21 lab=d2}
C {lab_pin.sym} 280 800 0 0 {name=l22 lab=nc}
C {lab_pin.sym} 320 830 0 1 {name=l23 lab=f2}
C {lab_pin.sym} 320 800 0 1 {name=l24 lab=vss}
T {fold cascode: unit at 2 ua} 360 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1000 0 0 {name=MN1 l=40u w=72u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 970 0 1 {name=l25 lab=f1}
C {lab_pin.sym} -320 1000 0 0 {name=l26 lab=nr}
C {lab_pin.sym} -280 1030 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -280 1000 0 1 {name=l28 lab=vss}
T {sink 9 ua: 40 um long for low 1/f} -240 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MN2 l=40u w=72u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l29 lab=f2}
C {lab_pin.sym} 280 1000 0 0 {name=l30 lab=nr}
C {lab_pin.sym} 320 1030 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l32 lab=vss}
T {sink 9 ua: 1.125x the reference} 360 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -400 0 0 {name=MP1 l=6u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -370 0 1 {name=l33 lab=p1}
C {lab_pin.sym} -320 -400 0 0 {name=l34 lab=d2}
C {lab_pin.sym} -280 -430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -280 -400 0 1 {name=l36 lab=vdd}
T {mirror 2 ua: unit w/l, 6 um long for 1/f} -240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MP2 l=6u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -370 0 1 {name=l37 lab=p2}
C {lab_pin.sym} 280 -400 0 0 {name=l38 lab=d2}
C {lab_pin.sym} 320 -430 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 320 -400 0 1 {name=l40 lab=vdd}
T {mirror 2 ua: pole above 5 mhz} 360 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -200 0 0 {name=MPC1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -170 0 1 {name=l41 lab=o1}
C {lab_pin.sym} -320 -200 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} -280 -230 0 1 {name=l43 lab=p1}
C {lab_pin.sym} -280 -200 0 1 {name=l44 lab=vdd}
T {mirror cascode: unit} -240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MPC2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l45 lab=d2}
C {lab_pin.sym} 280 -200 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 320 -230 0 1 {name=l47 lab=p2}
C {lab_pin.sym} 320 -200 0 1 {name=l48 lab=vdd}
T {mirror cascode: unit} 360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MR1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l49 lab=r1}
C {lab_pin.sym} 780 -400 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 820 -430 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l52 lab=vdd}
T {sink reference: 4 units, so the sinks' 26 pf of gate charges in about 4 us} 860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MR2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l53 lab=nr}
C {lab_pin.sym} 780 -200 0 0 {name=l54 lab=vbpc}
C {lab_pin.sym} 820 -230 0 1 {name=l55 lab=r1}
C {lab_pin.sym} 820 -200 0 1 {name=l56 lab=vdd}
T {sink reference cascode: 4 units} 860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MNR l=40u w=64u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l57 lab=nr}
C {lab_pin.sym} 780 1000 0 0 {name=l58 lab=nr}
C {lab_pin.sym} 820 1030 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l60 lab=vss}
T {sink reference diode: 8 ua} 860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -400 0 0 {name=MB1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -370 0 1 {name=l61 lab=b1}
C {lab_pin.sym} 1080 -400 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1120 -430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1120 -400 0 1 {name=l64 lab=vdd}
T {cascode bias: 1 unit} 1160 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=l65 lab=nc}
C {lab_pin.sym} 1080 -200 0 0 {name=l66 lab=vbpc}
C {lab_pin.sym} 1120 -230 0 1 {name=l67 lab=b1}
C {lab_pin.sym} 1120 -200 0 1 {name=l68 lab=vdd}
T {cascode bias cascode: 1 unit} 1160 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1000 0 0 {name=MBC l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l69 lab=nc}
C {lab_pin.sym} 1080 1000 0 0 {name=l70 lab=nc}
C {lab_pin.sym} 1120 1030 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1120 1000 0 1 {name=l72 lab=vss}
T {sets fold node near 0.45 v} 1160 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=MO l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l73 lab=out}
C {lab_pin.sym} 1480 800 0 0 {name=l74 lab=o1}
C {lab_pin.sym} 1520 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1520 800 0 1 {name=l76 lab=vss}
T {second stage 50 ua: gm2 near 0.7 ms} 1560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=ML l=2u w=250u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -370 0 1 {name=l77 lab=out}
C {lab_pin.sym} 1480 -400 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 1520 -430 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1520 -400 0 1 {name=l80 lab=vdd}
T {second stage load: 25 units} 1560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 400 0 0 {name=RZ w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 370 0 1 {name=l81 lab=o1}
C {lab_pin.sym} 1900 430 0 1 {name=l82 lab=z}
T {rz 5.2 kohm: zero near the output pole} 1940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 600 0 0 {name=CC model=cap_cmim w=108e-6 l=108e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 1 {name=l83 lab=z}
C {lab_pin.sym} 1900 630 0 1 {name=l84 lab=out}
T {cc 17.5 pf: gbw 1.1 to 1.8 mhz} 1940 580 0 0 0.2 0.2 {}
