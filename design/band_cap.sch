v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by design/draw/vco_leaves.py} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=node}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=b1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=b2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {cap.sym} 20 -100 0 0 {name=C1 value=\{2.74f*cscale\}}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=node}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=x0}
T {LSB, steps of 9.5 percent, under 0.7 of a band span at ss_hot (osc bench)} 60 -110 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=x0}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=b0}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=vss}
T {R_on C near 4 ps} 40 -10 0 0 0.2 0.2 {}
C {cap.sym} 420 -100 0 0 {name=C2 value=\{5.73f*cscale\}}
C {lab_pin.sym} 420 -130 0 0 {name=l7 lab=node}
C {lab_pin.sym} 420 -70 0 0 {name=l8 lab=x1}
T {2.1 LSB} 460 -110 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=NN2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=b1}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {scaled with C2} 440 -10 0 0 0.2 0.2 {}
C {cap.sym} 820 -100 0 0 {name=C3 value=\{12.6f*cscale\}}
C {lab_pin.sym} 820 -130 0 0 {name=l13 lab=node}
C {lab_pin.sym} 820 -70 0 0 {name=l14 lab=x2}
T {4.6 LSB, the decoded legs below make the steps geometric} 860 -110 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=NN3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=x2}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=b2}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vss}
T {scaled with C3} 840 -10 0 0 0.2 0.2 {}
C {cap.sym} 1220 -100 0 0 {name=C4 value=\{0.55f*cscale\}}
C {lab_pin.sym} 1220 -130 0 0 {name=l19 lab=node}
C {lab_pin.sym} 1220 -70 0 0 {name=l20 lab=x3}
T {added in codes 3 and 7} 1260 -110 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=NN4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=x3}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=b0}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=x3_0}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
T {switch pair in series decodes b0 and b1} 1240 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1200 100 0 0 {name=NN5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 70 0 0 {name=l25 lab=x3_0}
C {lab_pin.sym} 1180 100 0 0 {name=l26 lab=b1}
C {lab_pin.sym} 1220 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l28 lab=vss}
C {cap.sym} 1620 -100 0 0 {name=C5 value=\{1.21f*cscale\}}
C {lab_pin.sym} 1620 -130 0 0 {name=l29 lab=node}
C {lab_pin.sym} 1620 -70 0 0 {name=l30 lab=x4}
T {added in codes 5 and 7} 1660 -110 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=NN6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 -30 0 0 {name=l31 lab=x4}
C {lab_pin.sym} 1580 0 0 0 {name=l32 lab=b0}
C {lab_pin.sym} 1620 30 0 0 {name=l33 lab=x4_0}
C {lab_pin.sym} 1620 0 0 0 {name=l34 lab=vss}
T {switch pair decodes b0 and b2} 1640 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1600 100 0 0 {name=NN7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 70 0 0 {name=l35 lab=x4_0}
C {lab_pin.sym} 1580 100 0 0 {name=l36 lab=b2}
C {lab_pin.sym} 1620 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l38 lab=vss}
C {cap.sym} 2020 -100 0 0 {name=C6 value=\{2.53f*cscale\}}
C {lab_pin.sym} 2020 -130 0 0 {name=l39 lab=node}
C {lab_pin.sym} 2020 -70 0 0 {name=l40 lab=x5}
T {added in codes 6 and 7} 2060 -110 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=NN8 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2020 -30 0 0 {name=l41 lab=x5}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=b1}
C {lab_pin.sym} 2020 30 0 0 {name=l43 lab=x5_0}
C {lab_pin.sym} 2020 0 0 0 {name=l44 lab=vss}
T {switch pair decodes b1 and b2} 2040 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2000 100 0 0 {name=NN9 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2020 70 0 0 {name=l45 lab=x5_0}
C {lab_pin.sym} 1980 100 0 0 {name=l46 lab=b2}
C {lab_pin.sym} 2020 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l48 lab=vss}
C {cap.sym} 0 400 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 0 370 0 0 {name=l49 lab=x0}
C {lab_pin.sym} 0 430 0 0 {name=l50 lab=vss}
C {cap.sym} 120 400 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 120 370 0 0 {name=l51 lab=x1}
C {lab_pin.sym} 120 430 0 0 {name=l52 lab=vss}
C {cap.sym} 240 400 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 240 370 0 0 {name=l53 lab=x2}
C {lab_pin.sym} 240 430 0 0 {name=l54 lab=vss}
C {cap.sym} 360 400 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 360 370 0 0 {name=l55 lab=x3}
C {lab_pin.sym} 360 430 0 0 {name=l56 lab=vss}
C {cap.sym} 480 400 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 480 370 0 0 {name=l57 lab=x3_0}
C {lab_pin.sym} 480 430 0 0 {name=l58 lab=vss}
C {cap.sym} 600 400 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 600 370 0 0 {name=l59 lab=x4}
C {lab_pin.sym} 600 430 0 0 {name=l60 lab=vss}
C {cap.sym} 720 400 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 720 370 0 0 {name=l61 lab=x4_0}
C {lab_pin.sym} 720 430 0 0 {name=l62 lab=vss}
C {cap.sym} 840 400 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 840 370 0 0 {name=l63 lab=x5}
C {lab_pin.sym} 840 430 0 0 {name=l64 lab=vss}
C {cap.sym} 960 400 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 960 370 0 0 {name=l65 lab=x5_0}
C {lab_pin.sym} 960 430 0 0 {name=l66 lab=vss}
