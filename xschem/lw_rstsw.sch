v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=rst}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=rstb}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vcm}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
T {nmos t-switch: a pmos in an n-well at vdd leaks pA into b at ff_hot, and a single nmos leaks once a clips to vss} -120 -80 0 0 0.2 0.2 {}
T {a half 6 um, b half 2 um: the b half's channel charge is the residue, the a half carries the on-resistance} -120 -40 0 0 0.2 0.2 {}
T {3.0 kohm at ss_hot with 1.3 V, the weakest corner: pole 2.9x above the follower crossover, 68 deg} -120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MNA l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 280 60 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 320 90 0 1 {name=l7 lab=b}
C {lab_pin.sym} 320 60 0 1 {name=l8 lab=vss}
T {open: holds the middle at vcm, so b's device sees no drain voltage} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MNC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 580 60 0 0 {name=l10 lab=rstb}
C {lab_pin.sym} 620 90 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 620 60 0 1 {name=l12 lab=vss}
T {dummy at minimum width: most of the b half's charge leaves through the clamped middle, and a half-size dummy overcorrects} -120 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MND l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=b}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=b}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=vss}
