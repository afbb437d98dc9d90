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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MFC1 l=400u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=fc1}
C {lab_pin.sym} 20 230 0 1 {name=l31 lab=fc1}
C {lab_pin.sym} 20 200 0 1 {name=l32 lab=vdd}
T {reference chain, own wells, long for a few na at 3.6 v} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 200 0 0 {name=MFC2 l=400u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l33 lab=fc1}
C {lab_pin.sym} 430 200 0 0 {name=l34 lab=fc2}
C {lab_pin.sym} 470 230 0 1 {name=l35 lab=fc2}
C {lab_pin.sym} 470 200 0 1 {name=l36 lab=fc1}
T {reference chain} 520 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MFC3 l=400u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=fc2}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=fr}
C {lab_pin.sym} 920 230 0 1 {name=l39 lab=fr}
C {lab_pin.sym} 920 200 0 1 {name=l40 lab=fc2}
T {reference chain} 970 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 200 0 0 {name=MFR l=6u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 170 0 1 {name=l41 lab=fr}
C {lab_pin.sym} 1330 200 0 0 {name=l42 lab=fr}
C {lab_pin.sym} 1370 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1370 200 0 1 {name=l44 lab=vss}
T {replica of mf1, so the reference follows the nmos threshold} 1420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MFM l=200u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=fc1}
C {lab_pin.sym} 1820 230 0 1 {name=l47 lab=fx}
C {lab_pin.sym} 1820 200 0 1 {name=l48 lab=vdd}
T {pull-up of fx, twice the chain current} 1870 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MF1 l=6u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=fx}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=vcore}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {vcore sense, trips against mfm, and against the keeper too while forced} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 400 0 0 {name=MFK1 l=40u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l53 lab=fk}
C {lab_pin.sym} 430 400 0 0 {name=l54 lab=fy}
C {lab_pin.sym} 470 430 0 1 {name=l55 lab=fx}
C {lab_pin.sym} 470 400 0 1 {name=l56 lab=vdd}
T {weak keeper holds fx at vdd} 520 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MFKL l=400u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 920 430 0 1 {name=l59 lab=fk}
C {lab_pin.sym} 920 400 0 1 {name=l60 lab=vdd}
T {limits the keeper to 50 to 110 na, so mf1 wins below 0.85 v} 970 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 400 0 0 {name=CFU model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 370 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1350 430 0 1 {name=l62 lab=fx}
T {lifts fx with vdd at power-up, small so that fx moves on na} 1390 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MFI1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l64 lab=fx}
C {lab_pin.sym} 20 630 0 1 {name=l65 lab=fy}
C {lab_pin.sym} 20 600 0 1 {name=l66 lab=vdd}
T {inverter, trips near 0.9 v} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 600 0 0 {name=MFI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 570 0 1 {name=l67 lab=fy}
C {lab_pin.sym} 430 600 0 0 {name=l68 lab=fx}
C {lab_pin.sym} 470 630 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 470 600 0 1 {name=l70 lab=vss}
T {inverter} 520 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MFI3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l72 lab=fy}
C {lab_pin.sym} 920 630 0 1 {name=l73 lab=force}
C {lab_pin.sym} 920 600 0 1 {name=l74 lab=vdd}
T {drives the shifter force inputs} 970 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 600 0 0 {name=MFI4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 570 0 1 {name=l75 lab=force}
C {lab_pin.sym} 1330 600 0 0 {name=l76 lab=fy}
C {lab_pin.sym} 1370 630 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1370 600 0 1 {name=l78 lab=vss}
T {drives the shifter force inputs} 1420 590 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=Cwire1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 1 {name=l79 lab=fx}
C {lab_pin.sym} 0 830 0 1 {name=l80 lab=vss}
T {cwire, 5 ff} 40 790 0 0 0.2 0.2 {}
C {capa.sym} 450 800 0 0 {name=Cwire2 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 770 0 1 {name=l81 lab=force}
C {lab_pin.sym} 450 830 0 1 {name=l82 lab=vss}
T {cwire, 50 ff to the shifters} 490 790 0 0 0.2 0.2 {}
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
