v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR1 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {half unit for the 1 ua reference} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MR2 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vbnc}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=nref}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {half unit cascode keeps vds as in units} 370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RJ w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=vbn}
T {joins the reference diode to vbn} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=vbnc}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=vss}
T {start-up, off once vbnc is above vbn} 970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN1 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=nn1}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vss}
T {unit sinks 2 ua for the pmos reference} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN2 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=vbp}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=vbnc}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=nn1}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=vss}
T {unit cascode} 1570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=np1}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=vdd}
T {pmos reference, unit} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MP2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l27 lab=vbp}
C {lab_pin.sym} 280 200 0 0 {name=l28 lab=vbpc}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=np1}
C {lab_pin.sym} 320 200 0 1 {name=l30 lab=vdd}
T {unit cascode sets vds as in units} 370 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MP3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=np3}
C {lab_pin.sym} 580 200 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l34 lab=vdd}
T {unit sources 2 ua into the vbnc diode} 670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MP4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l35 lab=vbnc}
C {lab_pin.sym} 880 200 0 0 {name=l36 lab=vbpc}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=np3}
C {lab_pin.sym} 920 200 0 1 {name=l38 lab=vdd}
T {unit cascode} 970 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNC l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l39 lab=vbnc}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=vbnc}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l42 lab=vss}
T {narrow diode sets vbnc near vbn plus 0.47 v} 1270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MN5 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l43 lab=nn5}
C {lab_pin.sym} 1480 200 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l46 lab=vss}
T {unit sinks 2 ua from the vbpc diode} 1570 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN6 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l47 lab=vbpc}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=vbnc}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=nn5}
C {lab_pin.sym} 20 400 0 1 {name=l50 lab=vss}
T {unit cascode} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MPC l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l51 lab=vbpc}
C {lab_pin.sym} 280 400 0 0 {name=l52 lab=vbpc}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 320 400 0 1 {name=l54 lab=vdd}
T {narrow diode sets vbpc 0.6 v below vbp} 370 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MP5 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l55 lab=np5}
C {lab_pin.sym} 580 400 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 620 400 0 1 {name=l58 lab=vdd}
T {five units for 10 ua into vcm} 670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MP6 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l59 lab=vcm}
C {lab_pin.sym} 880 400 0 0 {name=l60 lab=vbpc}
C {lab_pin.sym} 920 370 0 1 {name=l61 lab=np5}
C {lab_pin.sym} 920 400 0 1 {name=l62 lab=vdd}
T {five unit cascodes} 970 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNV l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l63 lab=vcm}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=vcm}
C {lab_pin.sym} 1220 430 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l66 lab=vss}
T {vcm diode near its zero tc point} 1270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MP7 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l67 lab=np7}
C {lab_pin.sym} 1480 400 0 0 {name=l68 lab=vbp}
C {lab_pin.sym} 1520 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1520 400 0 1 {name=l70 lab=vdd}
T {half unit copies iref} 1570 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP8 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=okx}
C {lab_pin.sym} -20 600 0 0 {name=l72 lab=vbpc}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=np7}
C {lab_pin.sym} 20 600 0 1 {name=l74 lab=vdd}
T {half unit cascode} 70 590 0 0 0.2 0.2 {}
T {weak sink with its gates on vcore: sets the threshold, and pulls okx low whenever vdd is missing} 300 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MW1 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l75 lab=okx}
C {lab_pin.sym} 280 600 0 0 {name=l76 lab=vcore}
C {lab_pin.sym} 320 630 0 1 {name=l77 lab=nw1}
C {lab_pin.sym} 320 600 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MW2 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l79 lab=nw1}
C {lab_pin.sym} 580 600 0 0 {name=l80 lab=vcore}
C {lab_pin.sym} 620 630 0 1 {name=l81 lab=nw2}
C {lab_pin.sym} 620 600 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MW3 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l83 lab=nw2}
C {lab_pin.sym} 880 600 0 0 {name=l84 lab=vcore}
C {lab_pin.sym} 920 630 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l86 lab=vss}
T {two hv inverters on vcore} 1200 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l87 lab=okb}
C {lab_pin.sym} 1180 600 0 0 {name=l88 lab=okx}
C {lab_pin.sym} 1220 570 0 1 {name=l89 lab=vcore}
C {lab_pin.sym} 1220 600 0 1 {name=l90 lab=vcore}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l91 lab=okb}
C {lab_pin.sym} 1480 600 0 0 {name=l92 lab=okx}
C {lab_pin.sym} 1520 630 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MI3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l95a lab=bias_ok}
C {lab_pin.sym} 1780 600 0 0 {name=l96a lab=okb}
C {lab_pin.sym} 1820 570 0 1 {name=l97a lab=vcore}
C {lab_pin.sym} 1820 600 0 1 {name=l98a lab=vcore}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MI4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l99a lab=bias_ok}
C {lab_pin.sym} 2080 600 0 0 {name=l100a lab=okb}
C {lab_pin.sym} 2120 630 0 1 {name=l101a lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l102a lab=vss}
C {capa.sym} 0 800 0 0 {name=Cwire1 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 1 {name=l95 lab=vbp}
C {lab_pin.sym} 0 830 0 1 {name=l96 lab=vss}
T {cwire, 100 ff, bias line to ota and comparator} 40 790 0 0 0.2 0.2 {}
C {capa.sym} 300 800 0 0 {name=Cwire2 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 770 0 1 {name=l97 lab=vbpc}
C {lab_pin.sym} 300 830 0 1 {name=l98 lab=vss}
T {cwire, 100 ff} 340 790 0 0 0.2 0.2 {}
C {capa.sym} 600 800 0 0 {name=Cwire3 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 770 0 1 {name=l99 lab=vbn}
C {lab_pin.sym} 600 830 0 1 {name=l100 lab=vss}
T {cwire, 100 ff} 640 790 0 0 0.2 0.2 {}
C {capa.sym} 900 800 0 0 {name=Cwire4 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 770 0 1 {name=l101 lab=vbnc}
C {lab_pin.sym} 900 830 0 1 {name=l102 lab=vss}
T {cwire, 100 ff} 940 790 0 0 0.2 0.2 {}
C {capa.sym} 1200 800 0 0 {name=Cwire5 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 770 0 1 {name=l103 lab=vcm}
C {lab_pin.sym} 1200 830 0 1 {name=l104 lab=vss}
T {cwire, 50 ff to the reset switch} 1240 790 0 0 0.2 0.2 {}
C {capa.sym} 1500 800 0 0 {name=Cwire6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 770 0 1 {name=l105 lab=okx}
C {lab_pin.sym} 1500 830 0 1 {name=l106 lab=vss}
T {cwire, 5 ff} 1540 790 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=iref}
C {opin.sym} -300 30 0 0 {name=p2 lab=vbp}
C {opin.sym} -300 60 0 0 {name=p3 lab=vbpc}
C {opin.sym} -300 90 0 0 {name=p4 lab=vbn}
C {opin.sym} -300 120 0 0 {name=p5 lab=vbnc}
C {opin.sym} -300 150 0 0 {name=p6 lab=vcm}
C {opin.sym} -300 180 0 0 {name=p7 lab=bias_ok}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vcore}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 270 0 0 {name=p10 lab=vss}
