v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -200 -200 0 0 {name=p1 lab=tailf}
C {opin.sym} -200 -180 0 0 {name=p2 lab=tailr}
C {opin.sym} -200 -160 0 0 {name=p3 lab=rail}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=vbp}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=fast}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=fastb}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=vcm}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p9 lab=vss}
T {listen tails: 0.5/110 um copies of the 10/2 um unit, about 2.3 nA for a listen corner of 9 to 20 Hz} -120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MTF l=110u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=tailf}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MTR l=110u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=tailr}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=vdd}
T {fast: eight more units, 118 um long, for a fast corner of 80 to 150 Hz in mismatch, steered to the tail or to vss so the sources never leave saturation} -120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MFF l=118u w=0.5u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=steerf}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MSF l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l13 lab=steerf}
C {lab_pin.sym} 280 300 0 0 {name=l14 lab=fastb}
C {lab_pin.sym} 320 330 0 1 {name=l15 lab=tailf}
C {lab_pin.sym} 320 300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MDF l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l17 lab=steerf}
C {lab_pin.sym} 580 300 0 0 {name=l18 lab=fast}
C {lab_pin.sym} 620 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MFR l=118u w=0.5u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=steerr}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MSR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l25 lab=steerr}
C {lab_pin.sym} 280 500 0 0 {name=l26 lab=fastb}
C {lab_pin.sym} 320 530 0 1 {name=l27 lab=tailr}
C {lab_pin.sym} 320 500 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MDR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l29 lab=steerr}
C {lab_pin.sym} 580 500 0 0 {name=l30 lab=fast}
C {lab_pin.sym} 620 530 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l32 lab=vdd}
T {rail: about 80 nA into a pmos diode to vcm, 0.45 to 0.75 V above it; an nmos diode sat 0.8 to 1 V up, and the output drains leaked twice as much into the summing nodes at 85 C} -120 600 0 0 0.2 0.2 {}
T {80 nA is twice what both elements draw in the fast setting with one saturated} -120 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MRS l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 20 730 0 1 {name=l35 lab=rail}
C {lab_pin.sym} 20 700 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 700 0 0 {name=MRD l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l37 lab=rail}
C {lab_pin.sym} 280 700 0 0 {name=l38 lab=vcm}
C {lab_pin.sym} 320 730 0 1 {name=l39 lab=vcm}
C {lab_pin.sym} 320 700 0 1 {name=l40 lab=rail}
T {wire loads} -120 800 0 0 0.2 0.2 {}
C {capa.sym} 0 860 0 0 {name=CWTF value=20f}
C {lab_pin.sym} 0 830 0 1 {name=l41 lab=tailf}
C {lab_pin.sym} 0 890 0 1 {name=l42 lab=vss}
C {capa.sym} 200 860 0 0 {name=CWTR value=20f}
C {lab_pin.sym} 200 830 0 1 {name=l43 lab=tailr}
C {lab_pin.sym} 200 890 0 1 {name=l44 lab=vss}
C {capa.sym} 400 860 0 0 {name=CWR value=20f}
C {lab_pin.sym} 400 830 0 1 {name=l45 lab=rail}
C {lab_pin.sym} 400 890 0 1 {name=l46 lab=vss}
