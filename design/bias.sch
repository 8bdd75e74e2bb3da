v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by design/draw/vco_leaves.py} -400 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {iopin.sym} -400 40 0 0 {name=p2 lab=ibias_cp}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ibias_vco}
C {opin.sym} -400 120 0 0 {name=p4 lab=vpreset}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 40 0 0 0 {name=l4 lab=enb}
C {pfet.sym} 0 200 0 0 {name=NP1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=pa}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=pgb}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {mirror top, two in series against DIBL} 40 190 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=NP2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=pgb}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=pgb}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=pa}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
C {pfet.sym} 400 200 0 0 {name=NP3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=pc}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=pgb}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vdd}
T {matched to NP1} 440 190 0 0 0.2 0.2 {}
C {pfet.sym} 400 300 0 0 {name=NP4 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=ng}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=pgb}
C {lab_pin.sym} 420 330 0 0 {name=l19 lab=pc}
C {lab_pin.sym} 420 300 0 0 {name=l20 lab=vdd}
C {nfet.sym} 400 450 0 0 {name=NN1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 420 0 0 {name=l21 lab=ng}
C {lab_pin.sym} 380 450 0 0 {name=l22 lab=ng}
C {lab_pin.sym} 420 480 0 0 {name=l23 lab=na}
C {lab_pin.sym} 420 450 0 0 {name=l24 lab=vss}
T {unit side of the pair} 440 440 0 0 0.2 0.2 {}
C {nfet.sym} 400 550 0 0 {name=NN2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 520 0 0 {name=l25 lab=na}
C {lab_pin.sym} 380 550 0 0 {name=l26 lab=ng}
C {lab_pin.sym} 420 580 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 550 0 0 {name=l28 lab=vss}
C {nfet.sym} 0 450 0 0 {name=NN3 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 420 0 0 {name=l29 lab=pgb}
C {lab_pin.sym} -20 450 0 0 {name=l30 lab=ng}
C {lab_pin.sym} 20 480 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 20 450 0 0 {name=l32 lab=vss}
T {eight units, the ratio sets the PTAT voltage on R1} 40 440 0 0 0.2 0.2 {}
C {nfet.sym} 0 550 0 0 {name=NN4 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 520 0 0 {name=l33 lab=nb}
C {lab_pin.sym} -20 550 0 0 {name=l34 lab=ng}
C {lab_pin.sym} 20 580 0 0 {name=l35 lab=nr}
C {lab_pin.sym} 20 550 0 0 {name=l36 lab=vss}
C {res.sym} 20 680 0 0 {name=R1 value=\{9.5k*rscale\}}
C {lab_pin.sym} 20 650 0 0 {name=l37 lab=nr}
C {lab_pin.sym} 20 710 0 0 {name=l38 lab=vss}
T {sets 10 uA a branch (osc bench, tt)} 60 670 0 0 0.2 0.2 {}
C {res.sym} 820 200 0 0 {name=R2 value=\{200k*rscale\}}
C {lab_pin.sym} 820 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l40 lab=st}
T {weak pull-up, loses to NN5 once current flows} 860 190 0 0 0.2 0.2 {}
C {nfet.sym} 800 350 0 0 {name=NN5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 320 0 0 {name=l41 lab=st}
C {lab_pin.sym} 780 350 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 820 380 0 0 {name=l43 lab=nc}
C {lab_pin.sym} 820 350 0 0 {name=l44 lab=vss}
T {senses the branch current} 840 340 0 0 0.2 0.2 {}
C {nfet.sym} 800 450 0 0 {name=NN6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 420 0 0 {name=l45 lab=nc}
C {lab_pin.sym} 780 450 0 0 {name=l46 lab=ng}
C {lab_pin.sym} 820 480 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 450 0 0 {name=l48 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=NN7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=pgb}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=st}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=nd}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vss}
T {start-up kick into the PMOS mirror} 1240 190 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=NN8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 0 {name=l53 lab=nd}
C {lab_pin.sym} 1180 300 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1220 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l56 lab=vss}
T {no kick while disabled} 1240 290 0 0 0.2 0.2 {}
C {pfet.sym} 1200 450 0 0 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 420 0 0 {name=l57 lab=pgb}
C {lab_pin.sym} 1180 450 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1220 480 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 450 0 0 {name=l60 lab=vdd}
T {en low turns the mirror off} 1240 440 0 0 0.2 0.2 {}
C {nfet.sym} 1200 550 0 0 {name=NN9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 520 0 0 {name=l61 lab=ng}
C {lab_pin.sym} 1180 550 0 0 {name=l62 lab=enb}
C {lab_pin.sym} 1220 580 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 550 0 0 {name=l64 lab=vss}
T {en low turns the pair off} 1240 540 0 0 0.2 0.2 {}
C {nfet.sym} 1600 200 0 0 {name=NN10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 170 0 0 {name=l65 lab=ibias_cp}
C {lab_pin.sym} 1580 200 0 0 {name=l66 lab=ng}
C {lab_pin.sym} 1620 230 0 0 {name=l67 lab=ne}
C {lab_pin.sym} 1620 200 0 0 {name=l68 lab=vss}
T {10 uA to the pump reference, two in series for output resistance} 1640 190 0 0 0.2 0.2 {}
C {nfet.sym} 1600 300 0 0 {name=NN11 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 270 0 0 {name=l69 lab=ne}
C {lab_pin.sym} 1580 300 0 0 {name=l70 lab=ng}
C {lab_pin.sym} 1620 330 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l72 lab=vss}
C {nfet.sym} 1600 450 0 0 {name=NN12 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1620 420 0 0 {name=l73 lab=ibias_vco}
C {lab_pin.sym} 1580 450 0 0 {name=l74 lab=ng}
C {lab_pin.sym} 1620 480 0 0 {name=l75 lab=nf}
C {lab_pin.sym} 1620 450 0 0 {name=l76 lab=vss}
T {fixed part of the ring current, degenerated like the V-to-I so Kvco/f holds over corners (osc bench)} 1640 440 0 0 0.2 0.2 {}
C {nfet.sym} 1600 550 0 0 {name=NN13 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1620 520 0 0 {name=l77 lab=nf}
C {lab_pin.sym} 1580 550 0 0 {name=l78 lab=ng}
C {lab_pin.sym} 1620 580 0 0 {name=l79 lab=nrf}
C {lab_pin.sym} 1620 550 0 0 {name=l80 lab=vss}
C {res.sym} 1620 680 0 0 {name=R5 value=\{7.4k*rscale\}}
C {lab_pin.sym} 1620 650 0 0 {name=l81 lab=nrf}
C {lab_pin.sym} 1620 710 0 0 {name=l82 lab=vss}
T {sets 12.6 uA at tt (osc bench)} 1660 670 0 0 0.2 0.2 {}
C {res.sym} 2020 200 0 0 {name=R3 value=\{25k*rscale\}}
C {lab_pin.sym} 2020 170 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2020 230 0 0 {name=l84 lab=vpreset}
T {divider puts vpreset at 0.2 V for vdd 0.7 V} 2060 190 0 0 0.2 0.2 {}
C {res.sym} 2020 300 0 0 {name=R4 value=\{10k*rscale\}}
C {lab_pin.sym} 2020 270 0 0 {name=l85 lab=vpreset}
C {lab_pin.sym} 2020 330 0 0 {name=l86 lab=vss}
C {cap.sym} 0 1400 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 0 1370 0 0 {name=l87 lab=enb}
C {lab_pin.sym} 0 1430 0 0 {name=l88 lab=vss}
C {cap.sym} 120 1400 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 120 1370 0 0 {name=l89 lab=pa}
C {lab_pin.sym} 120 1430 0 0 {name=l90 lab=vss}
C {cap.sym} 240 1400 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 240 1370 0 0 {name=l91 lab=pgb}
C {lab_pin.sym} 240 1430 0 0 {name=l92 lab=vss}
C {cap.sym} 360 1400 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 360 1370 0 0 {name=l93 lab=pc}
C {lab_pin.sym} 360 1430 0 0 {name=l94 lab=vss}
C {cap.sym} 480 1400 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 480 1370 0 0 {name=l95 lab=ng}
C {lab_pin.sym} 480 1430 0 0 {name=l96 lab=vss}
C {cap.sym} 600 1400 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 600 1370 0 0 {name=l97 lab=na}
C {lab_pin.sym} 600 1430 0 0 {name=l98 lab=vss}
C {cap.sym} 720 1400 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 720 1370 0 0 {name=l99 lab=nb}
C {lab_pin.sym} 720 1430 0 0 {name=l100 lab=vss}
C {cap.sym} 840 1400 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 840 1370 0 0 {name=l101 lab=nr}
C {lab_pin.sym} 840 1430 0 0 {name=l102 lab=vss}
C {cap.sym} 960 1400 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 960 1370 0 0 {name=l103 lab=st}
C {lab_pin.sym} 960 1430 0 0 {name=l104 lab=vss}
C {cap.sym} 1080 1400 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 1080 1370 0 0 {name=l105 lab=nc}
C {lab_pin.sym} 1080 1430 0 0 {name=l106 lab=vss}
C {cap.sym} 1200 1400 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 1200 1370 0 0 {name=l107 lab=nd}
C {lab_pin.sym} 1200 1430 0 0 {name=l108 lab=vss}
C {cap.sym} 1320 1400 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 1320 1370 0 0 {name=l109 lab=ne}
C {lab_pin.sym} 1320 1430 0 0 {name=l110 lab=vss}
C {cap.sym} 1440 1400 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 1440 1370 0 0 {name=l111 lab=nf}
C {lab_pin.sym} 1440 1430 0 0 {name=l112 lab=vss}
C {cap.sym} 1560 1400 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 1560 1370 0 0 {name=l113 lab=nrf}
C {lab_pin.sym} 1560 1430 0 0 {name=l114 lab=vss}
