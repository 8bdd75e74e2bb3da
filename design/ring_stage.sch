v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by design/draw/vco_leaves.py} -400 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vring}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_slvt l=20n nfin=106}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pa}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vring}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vring}
T {main inverter inp to outn, sized with the band bank for 5 GHz (osc bench, tt)} 40 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 100 0 0 {name=NP2 model=pmos_slvt l=20n nfin=106}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=pa}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vring}
T {two in series for twice the minimum length, against flicker noise} 40 90 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=NN1 model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=na}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {50 fins against 106 P slow the fall and pull the ISF DC term down (noise bench, tt)} 40 190 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=NN2 model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=na}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
C {pfet.sym} 400 0 0 0 {name=NP3 model=pmos_slvt l=20n nfin=106}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=vring}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vring}
T {matched to the outn side} 440 -10 0 0 0.2 0.2 {}
C {pfet.sym} 400 100 0 0 {name=NP4 model=pmos_slvt l=20n nfin=106}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vring}
C {nfet.sym} 400 200 0 0 {name=NN3 model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
C {nfet.sym} 400 300 0 0 {name=NN4 model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
C {pfet.sym} 800 0 0 0 {name=NP5 model=pmos_slvt l=20n nfin=30}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=pc}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=vring}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vring}
T {latch half, 30 fins so the weak pull-up lowers the ISF DC term (noise bench, tt)} 840 -10 0 0 0.2 0.2 {}
C {pfet.sym} 800 100 0 0 {name=NP6 model=pmos_slvt l=20n nfin=30}
C {lab_pin.sym} 820 70 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 820 130 0 0 {name=l39 lab=pc}
C {lab_pin.sym} 820 100 0 0 {name=l40 lab=vring}
C {nfet.sym} 800 200 0 0 {name=NN5 model=nmos_slvt l=20n nfin=120}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=nc}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=vss}
T {120 fins, the strong latch pull-down cancels the DC term that the current-fed vring adds, c0/c1 0.08 (noise bench, tt)} 840 190 0 0 0.2 0.2 {}
C {nfet.sym} 800 300 0 0 {name=NN6 model=nmos_slvt l=20n nfin=120}
C {lab_pin.sym} 820 270 0 0 {name=l45 lab=nc}
C {lab_pin.sym} 780 300 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 820 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l48 lab=vss}
C {pfet.sym} 1200 0 0 0 {name=NP7 model=pmos_slvt l=20n nfin=30}
C {lab_pin.sym} 1220 -30 0 0 {name=l49 lab=pd}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 1220 30 0 0 {name=l51 lab=vring}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=vring}
T {matched to the other latch half} 1240 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1200 100 0 0 {name=NP8 model=pmos_slvt l=20n nfin=30}
C {lab_pin.sym} 1220 70 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 1180 100 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 1220 130 0 0 {name=l55 lab=pd}
C {lab_pin.sym} 1220 100 0 0 {name=l56 lab=vring}
C {nfet.sym} 1200 200 0 0 {name=NN7 model=nmos_slvt l=20n nfin=120}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=nd}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
C {nfet.sym} 1200 300 0 0 {name=NN8 model=nmos_slvt l=20n nfin=120}
C {lab_pin.sym} 1220 270 0 0 {name=l61 lab=nd}
C {lab_pin.sym} 1180 300 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 1220 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l64 lab=vss}
C {cap.sym} 0 500 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 0 470 0 0 {name=l65 lab=pa}
C {lab_pin.sym} 0 530 0 0 {name=l66 lab=vss}
C {cap.sym} 120 500 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 120 470 0 0 {name=l67 lab=na}
C {lab_pin.sym} 120 530 0 0 {name=l68 lab=vss}
C {cap.sym} 240 500 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 240 470 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 240 530 0 0 {name=l70 lab=vss}
C {cap.sym} 360 500 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 360 470 0 0 {name=l71 lab=nb}
C {lab_pin.sym} 360 530 0 0 {name=l72 lab=vss}
C {cap.sym} 480 500 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 480 470 0 0 {name=l73 lab=pc}
C {lab_pin.sym} 480 530 0 0 {name=l74 lab=vss}
C {cap.sym} 600 500 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 600 470 0 0 {name=l75 lab=nc}
C {lab_pin.sym} 600 530 0 0 {name=l76 lab=vss}
C {cap.sym} 720 500 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 720 470 0 0 {name=l77 lab=pd}
C {lab_pin.sym} 720 530 0 0 {name=l78 lab=vss}
C {cap.sym} 840 500 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 840 470 0 0 {name=l79 lab=nd}
C {lab_pin.sym} 840 530 0 0 {name=l80 lab=vss}
