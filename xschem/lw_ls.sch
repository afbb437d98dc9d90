v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -280 0 0 {name=p2 lab=out}
C {opin.sym} -300 -260 0 0 {name=p3 lab=outb}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=force}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vcore}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=vss}
T {input inverter on vcore} -120 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vcore}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {pull-downs about 30x the latch pmos in W/L, so 1.08 V on an hv gate still flips it at ss_cold} 200 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MNA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=nq}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=leg}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
T {series enable, cuts the in leg while forced} 400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=MNE l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l13 lab=leg}
C {lab_pin.sym} 280 120 0 0 {name=l14 lab=forceb}
C {lab_pin.sym} 320 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=q}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=inb}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
T {force pull-down on q} 700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 120 0 0 {name=MNF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l21 lab=q}
C {lab_pin.sym} 580 120 0 0 {name=l22 lab=force}
C {lab_pin.sym} 620 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 120 0 1 {name=l24 lab=vss}
T {weak cross-coupled latch} 300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -180 0 0 {name=MPA l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 -180 0 0 {name=l26 lab=q}
C {lab_pin.sym} 320 -150 0 1 {name=l27 lab=nq}
C {lab_pin.sym} 320 -180 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -180 0 0 {name=MPB l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -180 0 0 {name=l30 lab=nq}
C {lab_pin.sym} 620 -150 0 1 {name=l31 lab=q}
C {lab_pin.sym} 620 -180 0 1 {name=l32 lab=vdd}
T {force inverter} 900 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -180 0 0 {name=MPF l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -210 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 880 -180 0 0 {name=l34 lab=force}
C {lab_pin.sym} 920 -150 0 1 {name=l35 lab=forceb}
C {lab_pin.sym} 920 -180 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -60 0 0 {name=MNFI l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l37 lab=forceb}
C {lab_pin.sym} 880 -60 0 0 {name=l38 lab=force}
C {lab_pin.sym} 920 -30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 -60 0 1 {name=l40 lab=vss}
T {output drivers, each loads up to four switch gates and a line} 1100 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -180 0 0 {name=MPO l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -210 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1080 -180 0 0 {name=l42 lab=nq}
C {lab_pin.sym} 1120 -150 0 1 {name=l43 lab=out}
C {lab_pin.sym} 1120 -180 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -60 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1080 -60 0 0 {name=l46 lab=nq}
C {lab_pin.sym} 1120 -30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 -60 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -180 0 0 {name=MPOB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1280 -180 0 0 {name=l50 lab=q}
C {lab_pin.sym} 1320 -150 0 1 {name=l51 lab=outb}
C {lab_pin.sym} 1320 -180 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -60 0 0 {name=MNOB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -90 0 1 {name=l53 lab=outb}
C {lab_pin.sym} 1280 -60 0 0 {name=l54 lab=q}
C {lab_pin.sym} 1320 -30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 -60 0 1 {name=l56 lab=vss}
T {leakers: with both legs off the latch falls to power-down, about 1.6 uA each against the latch when on} 300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 340 0 0 {name=MPL l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 280 340 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 320 370 0 1 {name=l63 lab=nq}
C {lab_pin.sym} 320 340 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 340 0 0 {name=MNL l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 1 {name=l65 lab=q}
C {lab_pin.sym} 580 340 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 620 370 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 620 340 0 1 {name=l68 lab=vss}
T {estimated wire loads} 1500 -260 0 0 0.2 0.2 {}
C {capa.sym} 1500 -150 0 0 {name=CWQ value=5f}
C {lab_pin.sym} 1500 -180 0 1 {name=l57 lab=q}
C {lab_pin.sym} 1500 -120 0 1 {name=l58 lab=vss}
C {capa.sym} 1600 -150 0 0 {name=CWNQ value=5f}
C {lab_pin.sym} 1600 -180 0 1 {name=l59 lab=nq}
C {lab_pin.sym} 1600 -120 0 1 {name=l60 lab=vss}
