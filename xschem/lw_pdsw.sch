v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSW l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=irefp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pdb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {iref pin switch, long for low leakage} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MCI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {clamps the inner iref node} 370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MCN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {vbn clamp} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MCNC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vbnc}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {vbnc clamp} 970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MCP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pdb}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {vbp clamp} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MCPC l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=vbpc}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=pdb}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {vbpc clamp} 1570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MF1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=fx}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=vcore}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {vcore sense, beats the keeper at 1.08 v} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MFC1 l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=fc1}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=fc1}
C {lab_pin.sym} 320 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 320 200 0 1 {name=l32 lab=vdd}
T {diode chain, na pull-up of fx} 370 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MFC2 l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=fc2}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=fc2}
C {lab_pin.sym} 620 170 0 1 {name=l35 lab=fc1}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=vdd}
T {diode chain, na pull-up of fx} 670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MFC3 l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=fc3}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=fc3}
C {lab_pin.sym} 920 170 0 1 {name=l39 lab=fc2}
C {lab_pin.sym} 920 200 0 1 {name=l40 lab=vdd}
T {diode chain, na pull-up of fx} 970 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MFC4 l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=fc4}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=fc4}
C {lab_pin.sym} 1220 170 0 1 {name=l43 lab=fc3}
C {lab_pin.sym} 1220 200 0 1 {name=l44 lab=vdd}
T {diode chain, na pull-up of fx} 1270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MFC5 l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=fx}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=fx}
C {lab_pin.sym} 1520 170 0 1 {name=l47 lab=fc4}
C {lab_pin.sym} 1520 200 0 1 {name=l48 lab=vdd}
T {diode chain, na pull-up of fx} 1570 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MFK1 l=40u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=fx}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=fy}
C {lab_pin.sym} 20 370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {weak keeper holds fx at vdd} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CFU model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 300 430 0 1 {name=l54 lab=fx}
T {lifts fx with vdd at power-up} 340 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MFI1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l55 lab=fy}
C {lab_pin.sym} 580 400 0 0 {name=l56 lab=fx}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 620 400 0 1 {name=l58 lab=vdd}
T {inverter} 670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MFI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l59 lab=fy}
C {lab_pin.sym} 880 400 0 0 {name=l60 lab=fx}
C {lab_pin.sym} 920 430 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l62 lab=vss}
T {inverter} 970 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MFI3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l63 lab=force}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=fy}
C {lab_pin.sym} 1220 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l66 lab=vdd}
T {drives the shifter force inputs} 1270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MFI4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l67 lab=force}
C {lab_pin.sym} 1480 400 0 0 {name=l68 lab=fy}
C {lab_pin.sym} 1520 430 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l70 lab=vss}
T {drives the shifter force inputs} 1570 390 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cwire1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 1 {name=l71 lab=fx}
C {lab_pin.sym} 0 630 0 1 {name=l72 lab=vss}
T {cwire, 5 ff} 40 590 0 0 0.2 0.2 {}
C {capa.sym} 300 600 0 0 {name=Cwire2 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 570 0 1 {name=l73 lab=force}
C {lab_pin.sym} 300 630 0 1 {name=l74 lab=vss}
T {cwire, 50 ff to the shifters} 340 590 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=irefp}
C {iopin.sym} -300 30 0 0 {name=p2 lab=iref}
C {ipin.sym} -300 60 0 0 {name=p3 lab=pd}
C {ipin.sym} -300 90 0 0 {name=p4 lab=pdb}
C {opin.sym} -300 120 0 0 {name=p5 lab=force}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vcore}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vbp}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vbpc}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vbn}
C {iopin.sym} -300 270 0 0 {name=p10 lab=vbnc}
C {iopin.sym} -300 300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 330 0 0 {name=p12 lab=vss}
