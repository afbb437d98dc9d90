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
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vss}
T {nmos only: a pmos in an n-well at vdd leaks pA into the summing node at ff_hot, more than the pseudo-resistor carries} -120 -60 0 0 0.2 0.2 {}
T {main: 1.4 kohm at ss_cold with 1.3 V, pole 4x above the follower crossover} -120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
T {half-size dummy on b takes back the channel charge that the main device leaves there} -120 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MND l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=b}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=rstb}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=b}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=vss}
