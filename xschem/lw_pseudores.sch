v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=tail}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=rail}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
T {conducts K tanh(v/2nUT) from a to b, K = itail/2304 alike in both directions} -120 -100 0 0 0.2 0.2 {}
T {pair: 100 um2 for 0.6 mV of offset, 5 um long because the gate-source charge grows as L squared: at 10/10 um the tail, which follows a, coupled 6 % of Cf into b in the fast setting} -120 -60 0 0 0.2 0.2 {}
T {pair wells at vdd: on the tail, their gate-bulk capacitance would couple a to b and lower the gain by 4 dB} -120 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=MPA l=5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=na}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 60 0 0 {name=MPB l=5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 60 0 0 {name=l6 lab=b}
C {lab_pin.sym} 320 90 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 320 60 0 1 {name=l8 lab=vdd}
T {sink path: 48 units of 1/8 um against one 1/384 um output, so the division is a count of units; 1 um wide halves the mismatch of 0.5 um} -120 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNA l=8u w=1u ng=1 m=48 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=na}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=na}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=MNAO l=384u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l13 lab=b}
C {lab_pin.sym} 280 260 0 0 {name=l14 lab=na}
C {lab_pin.sym} 320 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l16 lab=vss}
T {source path: the other branch copied 1:1, then divided on the rail} -120 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=MNB l=8u w=1u ng=1 m=48 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=nb}
C {lab_pin.sym} -20 460 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 20 490 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 460 0 0 {name=MNBM l=8u w=1u ng=1 m=48 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l21 lab=pd}
C {lab_pin.sym} 280 460 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 320 490 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 460 0 1 {name=l24 lab=vss}
T {wells on the rail above vcm: a well at vdd leaks pA into b at ff_hot} -120 560 0 0 0.2 0.2 {}
T {0.5 um units of the same width as the output; 314 um, not 384, because the pmos division runs 20 % low against the nmos one at every corner} -120 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MPD l=8u w=0.5u ng=1 m=48 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=rail}
C {lab_pin.sym} -20 660 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 20 690 0 1 {name=l27 lab=pd}
C {lab_pin.sym} 20 660 0 1 {name=l28 lab=rail}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 660 0 0 {name=MPO l=314u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l29 lab=rail}
C {lab_pin.sym} 280 660 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 320 690 0 1 {name=l31 lab=b}
C {lab_pin.sym} 320 660 0 1 {name=l32 lab=rail}
T {wire loads, 5 fF each} -120 760 0 0 0.2 0.2 {}
C {capa.sym} 0 820 0 0 {name=CWA value=5f}
C {lab_pin.sym} 0 790 0 1 {name=l33 lab=na}
C {lab_pin.sym} 0 850 0 1 {name=l34 lab=vss}
C {capa.sym} 200 820 0 0 {name=CWB value=5f}
C {lab_pin.sym} 200 790 0 1 {name=l35 lab=nb}
C {lab_pin.sym} 200 850 0 1 {name=l36 lab=vss}
C {capa.sym} 400 820 0 0 {name=CWP value=5f}
C {lab_pin.sym} 400 790 0 1 {name=l37 lab=pd}
C {lab_pin.sym} 400 850 0 1 {name=l38 lab=vss}
C {capa.sym} 600 820 0 0 {name=CWT value=10f}
C {lab_pin.sym} 600 790 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 600 850 0 1 {name=l40 lab=vss}
