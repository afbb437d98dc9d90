v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=b}
T {2 um: corner below 20 Hz at ff_hot, yet well above the switch leakage} -120 -40 0 0 0.2 0.2 {}
T {wells on the middle node: on either end a junction to the summing node rectifies large signals} -120 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=MA l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=mid}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 60 0 0 {name=MB l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 280 60 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 320 90 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 320 60 0 1 {name=l8 lab=mid}
